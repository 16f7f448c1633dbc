.subckt yucan RFIN RFOUT VDD VSS IREF VTUNE BAND CODE1 CODE0 QEN
.param qcoil=8 fcoil=2.5e9
xcore RFIN RFOUT VDD VSS IREF VTUNE BAND CODE1 CODE0 QEN lga gate source tank notch l1a l1b yucan_core

* COILS
* lumped, outside the drawn core: R = 2*pi*2.5 GHz*L/8, so Q is 8 at 2.5 GHz
lg lga lgr 11n
rg lgr gate {6.283*fcoil*11n/qcoil}
ls source lsr 0.2n
rs lsr VSS {6.283*fcoil*0.2n/qcoil}
ld tank ldr 2.5n
rd ldr VDD {6.283*fcoil*2.5n/qcoil}
l1 l1a l1r 9n
r1 l1r l1b {6.283*fcoil*9n/qcoil}
l2 notch l2r 1.0n
r2 l2r VDD {6.283*fcoil*1.0n/qcoil}
.ends yucan
