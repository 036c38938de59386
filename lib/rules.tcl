# SKY130 rules for sugar

namespace eval sugar {
    variable rules

    # Manufacturing grid
    set rules(grid) 0.005

    # Diffusion and tap
    array set rules {
        difftap.1  0.15
        difftap.3  0.27
        difftap.8  0.18
        difftap.9  0.34
        difftap.10 0.18
        difftap.11 0.13
        nsd.10b    0.07011
    }

    # Wells
    array set rules {
        nwell.1  0.84
        nwell.2a 1.27
    }

    # Poly
    array set rules {
        poly.1a 0.15
        poly.2  0.21
        poly.4  0.075
        poly.7  0.25
        poly.8  0.13
    }

    # Local interconnect contact
    array set rules {
        licon.1  0.17
        licon.2  0.17
        licon.5a 0.04
        licon.5c 0.06
        licon.7  0.12
        licon.8  0.05
        licon.8a 0.08
        licon.9  0.11
        licon.11 0.055
        licon.14 0.19
        psdm.5a  0.125
    }

    # Local interconnect
    array set rules {
        li.1 0.17
        li.3 0.17
        li.5 0.08
        li.6 0.0561
    }

    # Metal 1 and its contact
    array set rules {
        ct.1   0.17
        ct.2   0.19
        met1.1 0.14
        met1.2 0.14
        met1.4 0.03
        met1.5 0.06
        met1.6 0.083
    }

    # Via 1 and metal 2
    array set rules {
        via.1a 0.15
        via.2  0.17
        via.4a 0.055
        via.5a 0.085
        met2.1 0.14
        met2.2 0.14
        met2.4 0.055
        met2.5 0.085
        met2.6 0.0676
    }

    # Via 2 and metal 3
    array set rules {
        via2.1a 0.2
        via2.2  0.2
        via2.4  0.04
        via2.4a 0.085
        met3.1  0.3
        met3.2  0.3
        met3.3d 0.4
        met3.4  0.065
        met3.6  0.24
    }

    # Via 3 and metal 4
    array set rules {
        via3.1  0.2
        via3.2  0.2
        via3.4  0.06
        via3.5  0.09
        met4.1  0.3
        met4.2  0.3
        met4.3  0.065
        met4.4a 0.24
        met4.5b 0.4
    }

    # MIM capacitor
    array set rules {
        capm.1  1.0
        capm.2a 0.84
        capm.2b 1.2
        capm.3  0.14
        capm.4  0.14
        capm.5  0.14
        capm.8  0.14
    }

    # Latch-up distance from any diffusion to its tap
    set rules(lu.2) 15.0

    # Model bins of the lvt devices (the project keeps L at 0.35 um or more)
    array set rules {
        nfet_01v8_lvt.wmin 0.42
        nfet_01v8_lvt.lmin 0.35
        nfet_01v8_lvt.lmax 20.0
        pfet_01v8_lvt.wmin 0.42
        pfet_01v8_lvt.lmin 0.35
        pfet_01v8_lvt.lmax 20.0
    }

    # Smallest MIM capacitor of the kit's device table
    array set rules {
        cap_mim_m3_1.wmin 2.0
        cap_mim_m3_1.lmin 2.0
    }
}

namespace eval sugar {
    variable rules

    # MIM spacing to other metal 3 and wide metal 3
    array set rules {
        capm.11   1.34
        met3.wide 0.4
    }

    # Contacts as Magic draws them, metal enclosure included
    array set rules {
        magic.via1 0.26
        magic.via2 0.28
        magic.via3 0.32
    }

    # Source and drain length beyond the gate, as in the kit's ad and as formulas
    set rules(sd_extension) 0.29

    # Distance from a diffusion edge to its gate contact bar
    set rules(gate_bar_gap) 0.25
}
