v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CCO gain bench} 60 -700 0 0 0.5 0.5 {}
T {ISIGNALP and ISIGNALN step the signal current of both rings together around the 1.2 uA of the mirror.} 60 -660 0 0 0.3 0.3 {}
T {Each step starts in reset, lets the rings settle and then times each ring between tap crossings.} 60 -630 0 0 0.3 0.3 {}
T {Each tap carries the input load of its two samplers, and CLK is idle.} 60 -600 0 0 0.3 0.3 {}
C {cco_pair.sym} 600 0 0 0 {name=xpair}
C {lab_pin.sym} 700 -290 0 1 {name=l0 lab=TAPP0}
C {lab_pin.sym} 700 -270 0 1 {name=l1 lab=TAPP1}
C {lab_pin.sym} 700 -250 0 1 {name=l2 lab=TAPP2}
C {lab_pin.sym} 700 -230 0 1 {name=l3 lab=TAPP3}
C {lab_pin.sym} 700 -210 0 1 {name=l4 lab=TAPP4}
C {lab_pin.sym} 700 -190 0 1 {name=l5 lab=TAPP5}
C {lab_pin.sym} 700 -170 0 1 {name=l6 lab=TAPP6}
C {lab_pin.sym} 700 -150 0 1 {name=l7 lab=TAPP7}
C {lab_pin.sym} 700 -130 0 1 {name=l8 lab=TAPP8}
C {lab_pin.sym} 700 -110 0 1 {name=l9 lab=TAPP9}
C {lab_pin.sym} 700 -90 0 1 {name=l10 lab=TAPP10}
C {lab_pin.sym} 700 -70 0 1 {name=l11 lab=TAPP11}
C {lab_pin.sym} 700 -50 0 1 {name=l12 lab=TAPP12}
C {lab_pin.sym} 700 -30 0 1 {name=l13 lab=TAPP13}
C {lab_pin.sym} 700 -10 0 1 {name=l14 lab=TAPP14}
C {lab_pin.sym} 700 10 0 1 {name=l15 lab=TAPN0}
C {lab_pin.sym} 700 30 0 1 {name=l16 lab=TAPN1}
C {lab_pin.sym} 700 50 0 1 {name=l17 lab=TAPN2}
C {lab_pin.sym} 700 70 0 1 {name=l18 lab=TAPN3}
C {lab_pin.sym} 700 90 0 1 {name=l19 lab=TAPN4}
C {lab_pin.sym} 700 110 0 1 {name=l20 lab=TAPN5}
C {lab_pin.sym} 700 130 0 1 {name=l21 lab=TAPN6}
C {lab_pin.sym} 700 150 0 1 {name=l22 lab=TAPN7}
C {lab_pin.sym} 700 170 0 1 {name=l23 lab=TAPN8}
C {lab_pin.sym} 700 190 0 1 {name=l24 lab=TAPN9}
C {lab_pin.sym} 700 210 0 1 {name=l25 lab=TAPN10}
C {lab_pin.sym} 700 230 0 1 {name=l26 lab=TAPN11}
C {lab_pin.sym} 700 250 0 1 {name=l27 lab=TAPN12}
C {lab_pin.sym} 700 270 0 1 {name=l28 lab=TAPN13}
C {lab_pin.sym} 700 290 0 1 {name=l29 lab=TAPN14}
C {lab_pin.sym} 500 -50 0 0 {name=l30 lab=VDD}
N 500 -30 470 -30 {lab=GND}
C {gnd.sym} 470 -30 0 0 {name=l31 lab=GND}
C {lab_pin.sym} 500 -10 0 0 {name=l32 lab=IBIAS}
C {lab_pin.sym} 500 10 0 0 {name=l33 lab=IINP}
C {lab_pin.sym} 500 30 0 0 {name=l34 lab=IINN}
C {lab_pin.sym} 500 50 0 0 {name=l35 lab=RST}
C {capa.sym} 900 -420 0 0 {name=CP0
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 900 -450 0 0 {name=l36 lab=TAPP0}
C {gnd.sym} 900 -390 0 0 {name=l37 lab=GND}
C {capa.sym} 960 -420 0 0 {name=CP1
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 960 -450 0 0 {name=l38 lab=TAPP1}
C {gnd.sym} 960 -390 0 0 {name=l39 lab=GND}
C {capa.sym} 1020 -420 0 0 {name=CP2
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 1020 -450 0 0 {name=l40 lab=TAPP2}
C {gnd.sym} 1020 -390 0 0 {name=l41 lab=GND}
C {capa.sym} 1080 -420 0 0 {name=CP3
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 1080 -450 0 0 {name=l42 lab=TAPP3}
C {gnd.sym} 1080 -390 0 0 {name=l43 lab=GND}
C {capa.sym} 1140 -420 0 0 {name=CP4
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 1140 -450 0 0 {name=l44 lab=TAPP4}
C {gnd.sym} 1140 -390 0 0 {name=l45 lab=GND}
C {capa.sym} 1200 -420 0 0 {name=CP5
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 1200 -450 0 0 {name=l46 lab=TAPP5}
C {gnd.sym} 1200 -390 0 0 {name=l47 lab=GND}
C {capa.sym} 1260 -420 0 0 {name=CP6
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 1260 -450 0 0 {name=l48 lab=TAPP6}
C {gnd.sym} 1260 -390 0 0 {name=l49 lab=GND}
C {capa.sym} 1320 -420 0 0 {name=CP7
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 1320 -450 0 0 {name=l50 lab=TAPP7}
C {gnd.sym} 1320 -390 0 0 {name=l51 lab=GND}
C {capa.sym} 1380 -420 0 0 {name=CP8
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 1380 -450 0 0 {name=l52 lab=TAPP8}
C {gnd.sym} 1380 -390 0 0 {name=l53 lab=GND}
C {capa.sym} 1440 -420 0 0 {name=CP9
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 1440 -450 0 0 {name=l54 lab=TAPP9}
C {gnd.sym} 1440 -390 0 0 {name=l55 lab=GND}
C {capa.sym} 1500 -420 0 0 {name=CP10
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 1500 -450 0 0 {name=l56 lab=TAPP10}
C {gnd.sym} 1500 -390 0 0 {name=l57 lab=GND}
C {capa.sym} 1560 -420 0 0 {name=CP11
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 1560 -450 0 0 {name=l58 lab=TAPP11}
C {gnd.sym} 1560 -390 0 0 {name=l59 lab=GND}
C {capa.sym} 1620 -420 0 0 {name=CP12
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 1620 -450 0 0 {name=l60 lab=TAPP12}
C {gnd.sym} 1620 -390 0 0 {name=l61 lab=GND}
C {capa.sym} 1680 -420 0 0 {name=CP13
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 1680 -450 0 0 {name=l62 lab=TAPP13}
C {gnd.sym} 1680 -390 0 0 {name=l63 lab=GND}
C {capa.sym} 1740 -420 0 0 {name=CP14
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 1740 -450 0 0 {name=l64 lab=TAPP14}
C {gnd.sym} 1740 -390 0 0 {name=l65 lab=GND}
C {capa.sym} 900 -260 0 0 {name=CN0
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 900 -290 0 0 {name=l66 lab=TAPN0}
C {gnd.sym} 900 -230 0 0 {name=l67 lab=GND}
C {capa.sym} 960 -260 0 0 {name=CN1
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 960 -290 0 0 {name=l68 lab=TAPN1}
C {gnd.sym} 960 -230 0 0 {name=l69 lab=GND}
C {capa.sym} 1020 -260 0 0 {name=CN2
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 1020 -290 0 0 {name=l70 lab=TAPN2}
C {gnd.sym} 1020 -230 0 0 {name=l71 lab=GND}
C {capa.sym} 1080 -260 0 0 {name=CN3
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 1080 -290 0 0 {name=l72 lab=TAPN3}
C {gnd.sym} 1080 -230 0 0 {name=l73 lab=GND}
C {capa.sym} 1140 -260 0 0 {name=CN4
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 1140 -290 0 0 {name=l74 lab=TAPN4}
C {gnd.sym} 1140 -230 0 0 {name=l75 lab=GND}
C {capa.sym} 1200 -260 0 0 {name=CN5
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 1200 -290 0 0 {name=l76 lab=TAPN5}
C {gnd.sym} 1200 -230 0 0 {name=l77 lab=GND}
C {capa.sym} 1260 -260 0 0 {name=CN6
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 1260 -290 0 0 {name=l78 lab=TAPN6}
C {gnd.sym} 1260 -230 0 0 {name=l79 lab=GND}
C {capa.sym} 1320 -260 0 0 {name=CN7
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 1320 -290 0 0 {name=l80 lab=TAPN7}
C {gnd.sym} 1320 -230 0 0 {name=l81 lab=GND}
C {capa.sym} 1380 -260 0 0 {name=CN8
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 1380 -290 0 0 {name=l82 lab=TAPN8}
C {gnd.sym} 1380 -230 0 0 {name=l83 lab=GND}
C {capa.sym} 1440 -260 0 0 {name=CN9
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 1440 -290 0 0 {name=l84 lab=TAPN9}
C {gnd.sym} 1440 -230 0 0 {name=l85 lab=GND}
C {capa.sym} 1500 -260 0 0 {name=CN10
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 1500 -290 0 0 {name=l86 lab=TAPN10}
C {gnd.sym} 1500 -230 0 0 {name=l87 lab=GND}
C {capa.sym} 1560 -260 0 0 {name=CN11
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 1560 -290 0 0 {name=l88 lab=TAPN11}
C {gnd.sym} 1560 -230 0 0 {name=l89 lab=GND}
C {capa.sym} 1620 -260 0 0 {name=CN12
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 1620 -290 0 0 {name=l90 lab=TAPN12}
C {gnd.sym} 1620 -230 0 0 {name=l91 lab=GND}
C {capa.sym} 1680 -260 0 0 {name=CN13
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 1680 -290 0 0 {name=l92 lab=TAPN13}
C {gnd.sym} 1680 -230 0 0 {name=l93 lab=GND}
C {capa.sym} 1740 -260 0 0 {name=CN14
m=1
value="tcleval([set sampler_load_ff]f)"}
C {lab_pin.sym} 1740 -290 0 0 {name=l94 lab=TAPN14}
C {gnd.sym} 1740 -230 0 0 {name=l95 lab=GND}
C {vsource.sym} 100 -100 0 0 {name=V1 value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 100 -130 0 0 {name=l96 lab=VDD}
C {gnd.sym} 100 -70 0 0 {name=l97 lab=GND}
C {isource.sym} 250 -100 0 0 {name=IREFERENCE value=0.3u}
C {lab_pin.sym} 250 -130 0 0 {name=l98 lab=IBIAS}
C {gnd.sym} 250 -70 0 0 {name=l99 lab=GND}
C {isource.sym} 250 100 0 0 {name=ISIGNALP value=0}
C {gnd.sym} 250 70 2 0 {name=l100 lab=GND}
C {lab_pin.sym} 250 130 0 0 {name=l101 lab=IINP}
C {isource.sym} 400 100 0 0 {name=ISIGNALN value=0}
C {gnd.sym} 400 70 2 0 {name=l102 lab=GND}
C {lab_pin.sym} 400 130 0 0 {name=l103 lab=IINN}
C {vsource.sym} 100 150 0 0 {name=VRST value="PWL(0 \{vdd\} 50n \{vdd\} 51n 0)" savecurrent=false}
C {lab_pin.sym} 100 120 0 0 {name=l104 lab=RST}
C {gnd.sym} 100 180 0 0 {name=l105 lab=GND}
C {code_shown.sym} 60 360 0 0 {name=models only_toplevel=true
format="tcleval( @value )"
value=".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"}
C {code_shown.sym} 60 420 0 0 {name=control only_toplevel=true value="* Take vdd from the corner, which signoff sets; add .param vdd=1.2 to run the deck alone
* Stop each run one crossing after both windows (autostop), so that the slower ring still gets 20 periods
.options reltol=1e-4 autostop
.meas tran t_stop_p when v(tapp0)=v(tapp1) rise=25
.meas tran t_stop_n when v(tapn0)=v(tapn1) rise=25
.control
set num_threads=1
* Print ten digits into the steps file, since echo gives only six
set numdgt=10
* Step each ring through 0.975 uA to 1.425 uA with a signal current on top of the mirror's 1.2 uA
compose ring_currents values 0.975e-6 1.05e-6 1.125e-6 1.2e-6 1.275e-6 1.35e-6 1.425e-6
echo \\"# ring current and frequency of CCO_P (p) and CCO_N (n) at each step\\" > kcco_steps.txt
let step = 0
while step < length(ring_currents)
  let ring_current = ring_currents[step]
  let signal_current = ring_current - 1.2e-6
  alter @isignalp[dc] = signal_current
  alter @isignaln[dc] = signal_current
  * Take steps of at most 2 ns: kcco_dev_pct stayed within 0.11 points of 0.5 ns steps at reltol 1e-5,
  * against 0.07 points at 1 ns, and CI has no room for 1 ns (doc/benches.rst, The time step)
  tran 1n 400u 0 2n
  * Skip three periods of settling, then time 20 periods of each ring
  meas tran t_first_p when v(tapp0)=v(tapp1) rise=4
  meas tran t_last_p when v(tapp0)=v(tapp1) rise=24
  meas tran t_first_n when v(tapn0)=v(tapn1) rise=4
  meas tran t_last_n when v(tapn0)=v(tapn1) rise=24
  let current_p = ring_current
  let frequency_p = 20 / (t_last_p - t_first_p)
  let current_n = ring_current
  let frequency_n = 20 / (t_last_n - t_first_n)
  print current_p frequency_p >> kcco_steps.txt
  print current_n frequency_n >> kcco_steps.txt
  let step = step + 1
end
.endc"}
