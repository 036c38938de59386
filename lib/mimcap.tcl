# MIM capacitor

proc sugar::mimcap {args} {
    variable rules
    set command sugar::mimcap
    set options [sugar::Options $command {w "" l "" x 0 y 0 top "" bottom ""} $args]
    dict with options {}
    sugar::Number $command w $w $rules(cap_mim_m3_1.wmin)
    sugar::Number $command l $l $rules(cap_mim_m3_1.lmin)
    sugar::Number $command x $x
    sugar::Number $command y $y
    sugar::Net $command top $top
    sugar::Net $command bottom $bottom

    set plate [list $x $y [expr {$x + $w}] [expr {$y + $l}]]
    set bottom_plate [sugar::paint m3 {*}[sugar::grow $plate $rules(capm.3)]]
    set capacitor [sugar::paint mimcap {*}$plate]
    sugar::paint mimcc {*}[sugar::grow $plate -[expr {$rules(capm.4) + $rules(capm.5)}]]
    set top_plate [sugar::paint m4 {*}$plate]
    return [dict create w $w l $l capacitor $capacitor \
        top [dict create net $top layer m4 box $top_plate] \
        bottom [dict create net $bottom layer m3 box $bottom_plate]]
}

