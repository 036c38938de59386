v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring start-up bench} 60 -330 0 0 0.5 0.5 {}
T {xpowerup starts from a ramp of its supply current with RST low. xreset runs from a fixed current and starts when RST falls.} 60 -290 0 0 0.3 0.3 {}
T {Each ring's VB diode takes the feed current of the bias mirror, which ramps with the supply current of xpowerup.} 60 -230 0 0 0.3 0.3 {}
T {Both rings are sampled at every output step from the start time of the transient, after both have settled.} 60 -260 0 0 0.3 0.3 {}
C {cco_ring.sym} 600 0 0 0 {name=xpowerup}
C {lab_pin.sym} 700 -140 0 1 {name=l0 lab=POWERUP_TAP0}
C {lab_pin.sym} 700 -120 0 1 {name=l1 lab=POWERUP_TAP1}
C {lab_pin.sym} 700 -100 0 1 {name=l2 lab=POWERUP_TAP2}
C {lab_pin.sym} 700 -80 0 1 {name=l3 lab=POWERUP_TAP3}
C {lab_pin.sym} 700 -60 0 1 {name=l4 lab=POWERUP_TAP4}
C {lab_pin.sym} 700 -40 0 1 {name=l5 lab=POWERUP_TAP5}
C {lab_pin.sym} 700 -20 0 1 {name=l6 lab=POWERUP_TAP6}
C {lab_pin.sym} 700 0 0 1 {name=l7 lab=POWERUP_TAP7}
C {lab_pin.sym} 700 20 0 1 {name=l8 lab=POWERUP_TAP8}
C {lab_pin.sym} 700 40 0 1 {name=l9 lab=POWERUP_TAP9}
C {lab_pin.sym} 700 60 0 1 {name=l10 lab=POWERUP_TAP10}
C {lab_pin.sym} 700 80 0 1 {name=l11 lab=POWERUP_TAP11}
C {lab_pin.sym} 700 100 0 1 {name=l12 lab=POWERUP_TAP12}
C {lab_pin.sym} 700 120 0 1 {name=l13 lab=POWERUP_TAP13}
C {lab_pin.sym} 700 140 0 1 {name=l14 lab=POWERUP_TAP14}
C {lab_pin.sym} 500 -80 0 0 {name=l15 lab=POWERUP_RING}
C {lab_pin.sym} 500 -140 0 0 {name=l44 lab=POWERUP_VB}
N 500 0 500 30 {lab=GND}
C {gnd.sym} 500 30 0 0 {name=l16 lab=GND}
N 500 80 500 110 {lab=GND}
C {gnd.sym} 500 110 0 0 {name=l17 lab=GND}
C {cco_ring.sym} 1100 0 0 0 {name=xreset}
C {lab_pin.sym} 1200 -140 0 1 {name=l18 lab=RESET_TAP0}
C {lab_pin.sym} 1200 -120 0 1 {name=l19 lab=RESET_TAP1}
C {lab_pin.sym} 1200 -100 0 1 {name=l20 lab=RESET_TAP2}
C {lab_pin.sym} 1200 -80 0 1 {name=l21 lab=RESET_TAP3}
C {lab_pin.sym} 1200 -60 0 1 {name=l22 lab=RESET_TAP4}
C {lab_pin.sym} 1200 -40 0 1 {name=l23 lab=RESET_TAP5}
C {lab_pin.sym} 1200 -20 0 1 {name=l24 lab=RESET_TAP6}
C {lab_pin.sym} 1200 0 0 1 {name=l25 lab=RESET_TAP7}
C {lab_pin.sym} 1200 20 0 1 {name=l26 lab=RESET_TAP8}
C {lab_pin.sym} 1200 40 0 1 {name=l27 lab=RESET_TAP9}
C {lab_pin.sym} 1200 60 0 1 {name=l28 lab=RESET_TAP10}
C {lab_pin.sym} 1200 80 0 1 {name=l29 lab=RESET_TAP11}
C {lab_pin.sym} 1200 100 0 1 {name=l30 lab=RESET_TAP12}
C {lab_pin.sym} 1200 120 0 1 {name=l31 lab=RESET_TAP13}
C {lab_pin.sym} 1200 140 0 1 {name=l32 lab=RESET_TAP14}
C {lab_pin.sym} 1000 -80 0 0 {name=l33 lab=RESET_RING}
C {lab_pin.sym} 1000 -140 0 0 {name=l45 lab=RESET_VB}
C {lab_pin.sym} 1000 0 0 0 {name=l34 lab=RST}
N 1000 80 1000 110 {lab=GND}
C {gnd.sym} 1000 110 0 0 {name=l35 lab=GND}
C {vsource.sym} 100 -100 0 0 {name=V1 value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 100 -130 0 0 {name=l36 lab=VDD}
C {gnd.sym} 100 -70 0 0 {name=l37 lab=GND}
C {isource.sym} 250 -100 0 0 {name=IPOWERUP value="PWL(0 0 10u 1.2u)"}
C {lab_pin.sym} 250 -130 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 250 -70 0 0 {name=l39 lab=POWERUP_RING}
C {isource.sym} 400 -100 0 0 {name=IRESET value=1.2u}
C {lab_pin.sym} 400 -130 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 400 -70 0 0 {name=l41 lab=RESET_RING}
C {isource.sym} 100 150 0 0 {name=IPOWERUPFEED value="tcleval(PWL(0 0 10u [expr 0.3e-6 / $ring_feed_units]))"}
C {lab_pin.sym} 100 120 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 100 180 0 0 {name=l47 lab=POWERUP_VB}
C {isource.sym} 400 150 0 0 {name=IRESETFEED value="tcleval([expr 0.3e-6 / $ring_feed_units])"}
C {lab_pin.sym} 400 120 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 400 180 0 0 {name=l49 lab=RESET_VB}
C {vsource.sym} 250 150 0 0 {name=VRST value="PWL(0 \{vdd\} 20u \{vdd\} 20.001u 0)" savecurrent=false}
C {lab_pin.sym} 250 120 0 0 {name=l42 lab=RST}
C {gnd.sym} 250 180 0 0 {name=l43 lab=GND}
C {code_shown.sym} 60 260 0 0 {name=models only_toplevel=true
format="tcleval( @value )"
value=".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"}
C {code_shown.sym} 60 320 0 0 {name=control only_toplevel=true value=".param vdd=1.2
* Save the output on the tran step only (interp), which gives the sample instants
.options reltol=1e-4 interp
.control
set num_threads=1
tran 13n 40u 25u
set wr_singlescale
set wr_vecnames
wrdata startup_samples.txt v(powerup_ring) v(powerup_tap0) v(powerup_tap1) v(powerup_tap2) v(powerup_tap3) v(powerup_tap4) v(powerup_tap5) v(powerup_tap6) v(powerup_tap7) v(powerup_tap8) v(powerup_tap9) v(powerup_tap10) v(powerup_tap11) v(powerup_tap12) v(powerup_tap13) v(powerup_tap14) v(reset_ring) v(reset_tap0) v(reset_tap1) v(reset_tap2) v(reset_tap3) v(reset_tap4) v(reset_tap5) v(reset_tap6) v(reset_tap7) v(reset_tap8) v(reset_tap9) v(reset_tap10) v(reset_tap11) v(reset_tap12) v(reset_tap13) v(reset_tap14)
.endc"}
