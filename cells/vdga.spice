.subckt vdga IN P W BP LP HP VCM VBN VAGC TE PD VDDA VSS
xcore IN P W BP LP VCM VBN VAGC TE PD dpa dna dpb dnb dpq dnq dpc dnc dpx dnx VDDA VSS vdga_core
xmirror dpa dna dpb dnb dpq dnq dpc dnc dpx dnx BP LP HP W xpq vcp vnc vcpt vnct VBN TE PD VDDA VSS vdga_mirror

* GMQ'S BP COPY
* CISQUAD's 1:1 copy, so that the block benches see BP's damping as built
xrqbp VDDA sqbp VSS sky130_fd_pr__res_high_po w=1 l=20
xpmqbp yqbp dnq sqbp VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcqbp BP vcp yqbp VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnqbp tqbp VSS VSS sky130_fd_pr__res_high_po w=1 l=68
xnmqbp zqbp xpq tqbp VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncqbp BP vnc zqbp VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vdga
