v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CCO gain bench} 60 -280 0 0 0.5 0.5 {}
T {I0 steps the ring current. Each step starts in reset, lets the ring settle and then times it between adjacent-tap crossings.} 60 -240 0 0 0.3 0.3 {}
C {cco_ring.sym} 600 0 0 0 {name=x1}
C {lab_pin.sym} 700 -140 0 1 {name=l0 lab=TAP0}
C {lab_pin.sym} 700 -120 0 1 {name=l1 lab=TAP1}
C {lab_pin.sym} 700 -100 0 1 {name=l2 lab=TAP2}
C {lab_pin.sym} 700 -80 0 1 {name=l3 lab=TAP3}
C {lab_pin.sym} 700 -60 0 1 {name=l4 lab=TAP4}
C {lab_pin.sym} 700 -40 0 1 {name=l5 lab=TAP5}
C {lab_pin.sym} 700 -20 0 1 {name=l6 lab=TAP6}
C {lab_pin.sym} 700 0 0 1 {name=l7 lab=TAP7}
C {lab_pin.sym} 700 20 0 1 {name=l8 lab=TAP8}
C {lab_pin.sym} 700 40 0 1 {name=l9 lab=TAP9}
C {lab_pin.sym} 700 60 0 1 {name=l10 lab=TAP10}
C {lab_pin.sym} 700 80 0 1 {name=l11 lab=TAP11}
C {lab_pin.sym} 700 100 0 1 {name=l12 lab=TAP12}
C {lab_pin.sym} 700 120 0 1 {name=l13 lab=TAP13}
C {lab_pin.sym} 700 140 0 1 {name=l14 lab=TAP14}
C {lab_pin.sym} 500 -80 0 0 {name=l15 lab=RING}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=RST}
N 500 80 500 110 {lab=GND}
C {gnd.sym} 500 110 0 0 {name=l17 lab=GND}
C {vsource.sym} 100 -100 0 0 {name=V1 value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 100 -130 0 0 {name=l18 lab=VDD}
C {gnd.sym} 100 -70 0 0 {name=l19 lab=GND}
C {isource.sym} 250 -100 0 0 {name=I0 value=1.2u}
C {lab_pin.sym} 250 -130 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 250 -70 0 0 {name=l21 lab=RING}
C {vsource.sym} 350 150 0 0 {name=VRST value="PWL(0 \{vdd\} 50n \{vdd\} 51n 0)" savecurrent=false}
C {lab_pin.sym} 350 120 0 0 {name=l22 lab=RST}
C {gnd.sym} 350 180 0 0 {name=l23 lab=GND}
C {code_shown.sym} 60 260 0 0 {name=models only_toplevel=true
format="tcleval( @value )"
value=".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"}
C {code_shown.sym} 60 320 0 0 {name=control only_toplevel=true value="* Take vdd from the corner, which signoff sets; add .param vdd=1.2 to run the deck alone
* Stop each run one crossing after the window (autostop), so that slow corners still get 20 periods
.options reltol=1e-4 autostop
.meas tran t_stop when v(tap0)=v(tap1) rise=25
.control
set num_threads=1
* Print ten digits into the steps file, since echo gives only six
set numdgt=10
compose ring_currents values 0.975e-6 1.05e-6 1.125e-6 1.2e-6 1.275e-6 1.35e-6 1.425e-6
echo \\"# current and frequency of ring x1 at each step\\" > kcco_steps.txt
let step = 0
while step < length(ring_currents)
  let ring_current = ring_currents[step]
  alter @i0[dc] = ring_current
  tran 1n 400u
  * Skip three periods of settling, then time 20 periods
  meas tran t_first when v(tap0)=v(tap1) rise=4
  meas tran t_last when v(tap0)=v(tap1) rise=24
  let current_x1 = ring_current
  let frequency_x1 = 20 / (t_last - t_first)
  print current_x1 frequency_x1 >> kcco_steps.txt
  let step = step + 1
end
.endc"}
