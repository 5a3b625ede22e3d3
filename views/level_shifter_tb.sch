v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_shifter pulsed on in, with the switching bench's load} -560 -520 0 0 0.4 0.4 {}
C {level_shifter.sym} 0 0 0 0 {name=x1}
N -120 0 -160 0 {}
C {devices/lab_pin.sym} -160 0 0 0 {name=p1 lab=in}
N 120 0 160 0 {}
C {devices/lab_pin.sym} 160 0 0 1 {name=p2 lab=out}
N 120 20 160 20 {}
C {devices/lab_pin.sym} 160 20 0 1 {name=p3 lab=out_b}
N -20 -60 -20 -80 {}
C {devices/lab_pin.sym} -20 -80 3 1 {name=p4 lab=vdd}
N 20 -60 20 -80 {}
C {devices/lab_pin.sym} 20 -80 3 1 {name=p5 lab=vddl}
N 0 80 0 100 {}
C {devices/lab_pin.sym} 0 100 1 1 {name=p6 lab=vss}
C {devices/vsource.sym} -560 -330 0 0 {name=Vdd value=3.3}
N -560 -360 -560 -380 {}
C {devices/lab_pin.sym} -560 -380 0 0 {name=p7 lab=vdd}
N -560 -300 -560 -280 {}
C {devices/gnd.sym} -560 -280 0 0 {name=l8 lab=GND}
C {devices/vsource.sym} -460 -330 0 0 {name=Vddl value=1.8}
N -460 -360 -460 -380 {}
C {devices/lab_pin.sym} -460 -380 0 0 {name=p9 lab=vddl}
N -460 -300 -460 -280 {}
C {devices/gnd.sym} -460 -280 0 0 {name=l10 lab=GND}
C {devices/vsource.sym} -360 -330 0 0 {name=Vss value=0}
N -360 -360 -360 -380 {}
C {devices/lab_pin.sym} -360 -380 0 0 {name=p11 lab=vss}
N -360 -300 -360 -280 {}
C {devices/gnd.sym} -360 -280 0 0 {name=l12 lab=GND}
C {devices/vsource.sym} -260 -330 0 0 {name=Vin value="pulse(0 1.8 100n 1n 1n 199n 400n)"}
N -260 -360 -260 -380 {}
C {devices/lab_pin.sym} -260 -380 0 0 {name=p13 lab=in}
N -260 -300 -260 -280 {}
C {devices/gnd.sym} -260 -280 0 0 {name=l14 lab=GND}
T {load} -560 160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -520 280 0 0 {name=load_SIB W=10 L=8 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
N -540 280 -560 280 {}
C {devices/lab_pin.sym} -560 280 0 0 {name=p15 lab=out}
N -500 250 -500 230 {}
C {devices/lab_pin.sym} -500 230 0 1 {name=p16 lab=vss}
N -500 310 -500 330 {}
C {devices/lab_pin.sym} -500 330 0 1 {name=p17 lab=vss}
N -500 280 -480 280 {}
C {devices/lab_pin.sym} -480 280 0 1 {name=p18 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -320 280 0 0 {name=load_SNB W=10 L=8 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
N -340 280 -360 280 {}
C {devices/lab_pin.sym} -360 280 0 0 {name=p19 lab=out_b}
N -300 250 -300 230 {}
C {devices/lab_pin.sym} -300 230 0 1 {name=p20 lab=vss}
N -300 310 -300 330 {}
C {devices/lab_pin.sym} -300 330 0 1 {name=p21 lab=vss}
N -300 280 -280 280 {}
C {devices/lab_pin.sym} -280 280 0 1 {name=p22 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -120 280 0 0 {name=load_SVB W=10 L=8 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
N -140 280 -160 280 {}
C {devices/lab_pin.sym} -160 280 0 0 {name=p23 lab=out_b}
N -100 250 -100 230 {}
C {devices/lab_pin.sym} -100 230 0 1 {name=p24 lab=vss}
N -100 310 -100 330 {}
C {devices/lab_pin.sym} -100 330 0 1 {name=p25 lab=vss}
N -100 280 -80 280 {}
C {devices/lab_pin.sym} -80 280 0 1 {name=p26 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 280 0 0 {name=load_SD W=10 L=8 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
N 60 280 40 280 {}
C {devices/lab_pin.sym} 40 280 0 0 {name=p27 lab=out_b}
N 100 250 100 230 {}
C {devices/lab_pin.sym} 100 230 0 1 {name=p28 lab=vss}
N 100 310 100 330 {}
C {devices/lab_pin.sym} 100 330 0 1 {name=p29 lab=vss}
N 100 280 120 280 {}
C {devices/lab_pin.sym} 120 280 0 1 {name=p30 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 280 0 0 {name=load_SCH W=0.5 L=1 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
N 260 280 240 280 {}
C {devices/lab_pin.sym} 240 280 0 0 {name=p31 lab=out_b}
N 300 250 300 230 {}
C {devices/lab_pin.sym} 300 230 0 1 {name=p32 lab=vdd}
N 300 310 300 330 {}
C {devices/lab_pin.sym} 300 330 0 1 {name=p33 lab=vdd}
N 300 280 320 280 {}
C {devices/lab_pin.sym} 320 280 0 1 {name=p34 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 280 0 0 {name=load_SC W=0.5 L=1 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
N 460 280 440 280 {}
C {devices/lab_pin.sym} 440 280 0 0 {name=p35 lab=out}
N 500 250 500 230 {}
C {devices/lab_pin.sym} 500 230 0 1 {name=p36 lab=vdd}
N 500 310 500 330 {}
C {devices/lab_pin.sym} 500 330 0 1 {name=p37 lab=vdd}
N 500 280 520 280 {}
C {devices/lab_pin.sym} 520 280 0 1 {name=p38 lab=vdd}
C {devices/capa.sym} 720 280 0 0 {name=Cwire_out value=47.61f}
N 720 250 720 230 {}
C {devices/lab_pin.sym} 720 230 0 0 {name=p39 lab=out}
N 720 310 720 330 {}
C {devices/gnd.sym} 720 330 0 0 {name=l40 lab=GND}
C {devices/capa.sym} 820 280 0 0 {name=Cwire_out_b value=60.3f}
N 820 250 820 230 {}
C {devices/lab_pin.sym} 820 230 0 0 {name=p41 lab=out_b}
N 820 310 820 330 {}
C {devices/gnd.sym} 820 330 0 0 {name=l42 lab=GND}
C {sky130_fd_pr/corner.sym} 380 -460 0 0 {name=CORNER only_toplevel=true corner=tt}
C {devices/code_shown.sym} 380 -300 0 0 {name=MEASURE only_toplevel=true
value=".control
tran 5n 400n
meas tran vsupply find v(vdd) at=400n
meas tran vlogic find v(vddl) at=400n
let half_in = vlogic / 2
let half_out = vsupply / 2
meas tran out_rise trig v(in) val=$&half_in td=50n rise=1 targ v(out) val=$&half_out td=50n rise=1
meas tran out_b_fall trig v(in) val=$&half_in td=50n rise=1 targ v(out_b) val=$&half_out td=50n fall=1
meas tran out_fall trig v(in) val=$&half_in td=250n fall=1 targ v(out) val=$&half_out td=250n fall=1
meas tran out_b_rise trig v(in) val=$&half_in td=250n fall=1 targ v(out_b) val=$&half_out td=250n rise=1
let rising = out_rise + (out_b_fall - out_rise) * (out_b_fall gt out_rise)
let falling = out_fall + (out_b_rise - out_fall) * (out_b_rise gt out_fall)
let delay_ns = (rising + (falling - rising) * (falling gt rising)) * 1e9
print delay_ns
.endc"}
