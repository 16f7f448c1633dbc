* YUCAN Ca network: capacitance from the notch node to the NR source against the notch node's DC level
* The devices repeat xca, xcam1 to xcam6 and xrca of cells/negres.spice.
xca cabias notch cabias vss sky130_fd_pr__nfet_01v8 w=255 l=0.5 nf=51 ad=37 as=37 pd=132 ps=132
xcam1 cabias src sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcam2 cabias src sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcam3 cabias src sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcam4 cabias src sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcam5 cabias src sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcam6 cabias src sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrca cabias vss vss sky130_fd_pr__res_high_po w=0.35 l=30
* the MIM of 22 um that the network replaces, for comparison
xold mimtop mimbottom sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* The NR source sits about 0.45 V below the notch node, which rests at VDD through L2
vsupply vdd 0 dc {vdd}
vss vss 0 dc 0
vnotch notch 0 dc {vdd} ac 1
vsrc src 0 dc {vdd-0.45}
vmimtop mimtop 0 dc 0 ac 1
vmimbottom mimbottom 0 dc 0

.control
let supply = @vsupply[dc]
ac lin 1 2.5e9 2.5e9
let ca_ff = 1e15*imag(vsrc#branch)/(2*pi*2.5e9)
let mim_ff = 1e15*imag(vmimbottom#branch)/(2*pi*2.5e9)
print ca_ff mim_ff
destroy all
foreach level 1.0 1.2 1.4 1.6 1.7 1.8 1.9
  let source_level = $level - 0.45
  alter vnotch dc=$level
  alter vsrc dc=$&source_level
  ac lin 1 2.5e9 2.5e9
  let ca_at_level = 1e15*imag(vsrc#branch)/(2*pi*2.5e9)
  echo "ca at notch $level V: $&ca_at_level fF"
  destroy all
end
.endc
.end
