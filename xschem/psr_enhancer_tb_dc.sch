v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dc: operating point, ties on VC2 and GH released half a decade at a time} -260 -300 0 0 0.3 0.3 {}
C {psr_enhancer.sym} 200 0 0 0 {name=xdut}
C {lab_pin.sym} 200 -60 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} 300 0 0 1 {name=p2 lab=vout}
C {lab_pin.sym} 200 60 0 0 {name=p3 lab=0}
C {vsource.sym} -100 0 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} -100 -30 0 0 {name=p4 lab=vdd}
C {lab_pin.sym} -100 30 0 0 {name=p5 lab=0}
C {isource.sym} 440 0 0 0 {name=Iload value=\{iload\}}
C {lab_pin.sym} 440 -30 0 0 {name=p6 lab=vout}
C {lab_pin.sym} 440 30 0 0 {name=p7 lab=0}
C {capa.sym} 560 0 0 0 {name=Cload value=\{cload\} m=1}
C {lab_pin.sym} 560 -30 0 0 {name=p8 lab=vout}
C {lab_pin.sym} 560 30 0 0 {name=p9 lab=0}
C {code_shown.sym} -260 180 0 0 {name=BENCH only_toplevel=true value="

* bias current read from VBN: a copy of M18 over M17 with its drain held at VBN
XMREF18 dref xdut.vbn rref 0 sg13_lv_nmos w=16u l=4u ng=2 m=1
XMREF17 rref xdut.vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=1
Eref hold 0 xdut.vbn 0 1
Vref hold dref 0

* VC2 and GH hang on 1e12 to 1e14 ohm, so the operating point starts with each tied to
* its driving net by 1 S and the ties fall a half decade per step of Vtie to 1e-18 S
Vtie tie 0 0
Bfilter xdut.vc1 xdut.vc2 I=(v(xdut.vc1)-v(xdut.vc2))*pow(10,-v(tie))
Bhold xdut.dx xdut.gh I=(v(xdut.dx)-v(xdut.gh))*pow(10,-v(tie))

.nodeset v(xdut.g)=\{vdd-0.75\} v(xdut.vbn)=0.25 v(xdut.vc1)=\{vdd-0.65\} v(xdut.vc2)=\{vdd-0.65\}
+ v(vout)=\{vdd-0.1\} v(xdut.d7)=0.3 v(xdut.g8)=\{vdd-0.5\} v(xdut.gx)=\{vdd-0.1\}
+ v(xdut.dx)=0.65 v(xdut.gh)=0.65
.option itl1=5000

.control
set num_threads=1

* abstol and gmin below the string's currents
option abstol=1e-18 gmin=1e-18
dc Vtie 0 18 0.5
let last = length(v(vout)) - 1
let offset = (v(xdut.vc1) - v(xdut.vc2)) * 1000
let hold = (v(xdut.dx) - v(xdut.gh)) * 1000
let vout_v = v(vout)[last]
let dropout_mv = (v(vdd)[last] - v(vout)[last]) * 1000
let iq_ua = (-i(Vdd)[last] - @Iload[dc]) * 1e6
let ibias_ua = i(Vref)[last] * 1e6
let filter_offset_mv = offset[last]
let hold_offset_mv = hold[last]
let vc2_release_mv = abs(offset[last] - offset[last - 2])
print vout_v dropout_mv iq_ua ibias_ua filter_offset_mv hold_offset_mv vc2_release_mv

* the same with abstol, gmin and reltol a decade lower: VC1 minus VC2 and DX minus GH must
* not move; the kit's PSP models ignore gmin outside gmin stepping, so reltol is what can move them
option abstol=1e-19 gmin=1e-19 reltol=1e-4
dc Vtie 0 18 0.5
let final = length(v(vout)) - 1
let vc2_shift_mv = abs((v(xdut.vc1)[final] - v(xdut.vc2)[final]) * 1000 - dc1.filter_offset_mv)
let gh_shift_mv = abs((v(xdut.dx)[final] - v(xdut.gh)[final]) * 1000 - dc1.hold_offset_mv)
print vc2_shift_mv gh_shift_mv
.endc
"}
