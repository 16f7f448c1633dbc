.subckt yucan RFIN RFOUT VDD VSS IREF VTUNE BAND CODE1 CODE0 QEN
xcore RFIN RFOUT VDD VSS IREF VTUNE BAND CODE1 CODE0 QEN lga gate source tank notch l1a l1b vrf vrn yucan_core
xcoils lga gate source tank notch l1a l1b vrf vrn VSS coils
.ends yucan

* LUMPED COILS
* outside the drawn core: an ideal L in series with R = 2*pi*2.5 GHz*L/8, so Q is 8 at 2.5 GHz. The core is
* extracted as capacitance only, so each coil also carries the drawn straps that it feeds
* (build/layout/straps.spice, written by make layout).
* coiltc is the metal's temperature coefficient from 27 C; 0 keeps that R at every temperature
.param coiltc=0
.subckt coils LGA GATE SOURCE TANK NOTCH L1A L1B VRF VRN VSS
.param qcoil=8 fcoil=2.5e9
lg LGA lgr 8.5n
rg lgr GATE {6.283*fcoil*8.5n/qcoil + strap_lga_ohm + strap_gate_ohm} tc1={coiltc}
ls SOURCE lsr 0.5n
rs lsr VSS {6.283*fcoil*0.5n/qcoil + strap_source_ohm} tc1={coiltc}
ld TANK ldr 2.5n
rd ldr VRF {6.283*fcoil*2.5n/qcoil + strap_tank_ohm + strap_vrf_ohm} tc1={coiltc}
l1 L1A l1r 9n
r1 l1r L1B {6.283*fcoil*9n/qcoil + strap_la_ohm + strap_l1a_ohm + strap_l1b_ohm + strap_lb_ohm} tc1={coiltc}
l2 NOTCH l2r 1.0n
r2 l2r VRN {6.283*fcoil*1.0n/qcoil + strap_notch_ohm + strap_vrn_ohm} tc1={coiltc}
.ends coils
