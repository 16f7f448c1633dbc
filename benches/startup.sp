* YUCAN power-up: NR tail reference after supply ramps of 10 ns and 1 us
.include cells.spice
.include board.spice
.include pins.spice
.include dut.spice

.param code=3 qen=1 vtune={vdd/2}
vport1 rfsrc 0 dc 0

.control
* every figure also goes to deck_figures.csv, for the post script
echo "figure,value" > deck_figures.csv
let supply = @vsupply[dc]
let reference = @iiref[dc]
save @m.xdut.xcore.xnegres.xref.msky130_fd_pr__nfet_01v8[id] xdut.xcore.xbias.start
save @m.xdut.xcore.xbias.xpt.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xbias.xpt.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xbias.xpm.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xbias.xpm.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xbias.xnw.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xbias.xnw.msky130_fd_pr__nfet_01v8[vdsat]

* FAST RAMP
* Both sources start from 0 V and 0 A, so the operating point before the ramp is the unpowered core. IREF comes
* up with the supply, so the start-up sees its smallest current on the way.
alter vsupply dc = 0
alter iiref dc = 0
alter @vsupply[pwl] = [ 0 0 10n $&supply ]
alter @iiref[pwl] = [ 0 0 10n $&reference ]
tran 50p 1u 0 50p
let tail = @m.xdut.xcore.xnegres.xref.msky130_fd_pr__nfet_01v8[id]
meas tran fast_final avg tail from=0.9u to=1u
if fast_final < 1e-6
  echo "Error: the tail reference has not started 1 us after the 10 ns ramp"
end
let deviation = abs(tail - fast_final)/abs(fast_final)
meas tran fast_settled when deviation=0.01 cross=last
let startup_fast_ua = fast_final*1e6
let startup_fast_ns = fast_settled*1e9
print startup_fast_ua
echo "startup_fast_ua,$&startup_fast_ua" >> deck_figures.csv
print startup_fast_ns
echo "startup_fast_ns,$&startup_fast_ns" >> deck_figures.csv

* SLOW RAMP
alter @vsupply[pwl] = [ 0 0 1u $&supply ]
alter @iiref[pwl] = [ 0 0 1u $&reference ]
tran 50p 2u 0 50p
let tail = @m.xdut.xcore.xnegres.xref.msky130_fd_pr__nfet_01v8[id]
meas tran slow_final avg tail from=1.9u to=2u
if slow_final < 1e-6
  echo "Error: the tail reference has not started 1 us after the 1 us ramp"
end
let deviation = abs(tail - slow_final)/abs(slow_final)
meas tran slow_settled when deviation=0.01 cross=last
meas tran start_final avg xdut.xcore.xbias.start from=1.9u to=2u
let startup_slow_ua = slow_final*1e6
let startup_slow_ns = slow_settled*1e9
let startup_release_mv = start_final*1e3
print startup_slow_ua
echo "startup_slow_ua,$&startup_slow_ua" >> deck_figures.csv
print startup_slow_ns
echo "startup_slow_ns,$&startup_slow_ns" >> deck_figures.csv
print startup_release_mv
echo "startup_release_mv,$&startup_release_mv" >> deck_figures.csv

* HEADROOM
* drain-source voltage beyond saturation of the devices that are not diodes, once settled
let xpt_margin = abs(@m.xdut.xcore.xbias.xpt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xbias.xpt.msky130_fd_pr__pfet_01v8[vdsat])
let xpm_margin = abs(@m.xdut.xcore.xbias.xpm.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xbias.xpm.msky130_fd_pr__pfet_01v8[vdsat])
let xnw_margin = abs(@m.xdut.xcore.xbias.xnw.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xbias.xnw.msky130_fd_pr__nfet_01v8[vdsat])
meas tran xpt_final avg xpt_margin from=1.9u to=2u
meas tran xpm_final avg xpm_margin from=1.9u to=2u
meas tran xnw_final avg xnw_margin from=1.9u to=2u
let headroom_xpt_mv = xpt_final*1e3
let headroom_xpm_mv = xpm_final*1e3
let headroom_xnw_mv = xnw_final*1e3
print headroom_xpt_mv
echo "headroom_xpt_mv,$&headroom_xpt_mv" >> deck_figures.csv
print headroom_xpm_mv
echo "headroom_xpm_mv,$&headroom_xpm_mv" >> deck_figures.csv
print headroom_xnw_mv
echo "headroom_xnw_mv,$&headroom_xnw_mv" >> deck_figures.csv
.endc
.end
