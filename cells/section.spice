.subckt section IN BP LP HP SLICE VCM R1N DNQ XPQ VCP VNC VCPT VNCT VBN TE PD VDDA VSS

* BLOCKS
* own mid-rail: a shared buffer would lose phase margin with two sections' load and carry one section's
* HP current into the other's reference
xvcm VCM PD VDDA VSS vcm
xcore IN p w BP LP VCM VBN vagc TE PD dpa dna dpb dnb dpq DNQ dpc dnc dpx dnx VDDA VSS vdga_core
xmirror dpa dna dpb dnb dpq DNQ dpc dnc dpx dnx BP LP HP w XPQ VCP VNC VCPT VNCT VBN TE PD VDDA VSS vdga_mirror
* test mode's amplitude reference: the loop's reference and the slicer's hysteresis from I_K = VDDA/(2 R_K)
xkref vbk PD VBN VDDA VSS kref
* test mode's amplitude loop: BP and LP against a reference from I_K, trimming gmX's tails through VAGC
xagc BP LP VCM vagc VBN vbk TE PD rdy VDDA VSS agc
xslicer BP ref SLICE TE PD VBN vbk VDDA VSS slicer
* REF: BP's own mean, so that BP's DC offset (gmB's input offset) does not move the slicer
xbpref BP ref rdy TE PD VDDA VSS bpref
* test mode: R1 open and a further gmX copy on in its place, so the loop gain is a ratio of gms alone
xdamping R1N VCM TE PD VDDA VSS damping

* ESTIMATED WIRE LOADS
* 0.2 fF/um over the expected run lengths; the drawn core brings its own wiring from extraction.

* BETWEEN LEAVES
* Routing from the core edge to the mirror leaf and between the other blocks. These stay.
* w: core edge to the mirror's w outputs and the lead capacitor, 50 um met2
cw_w w VSS 10f
* sensing nets: core edge to their diodes in the mirror leaf, 50 um met2 each
cw_dpa dpa VSS 10f
cw_dna dna VSS 10f
cw_dpb dpb VSS 10f
cw_dnb dnb VSS 10f
cw_dpq dpq VSS 10f
cw_dnq DNQ VSS 10f
cw_dpc dpc VSS 10f
cw_dnc dnc VSS 10f
cw_dpx dpx VSS 10f
cw_dnx dnx VSS 10f
cw_bp BP VSS 40f
cw_lp LP VSS 25f
cw_hp HP VSS 20f
cw_vcm VCM VSS 60f
cw_slice SLICE VSS 10f
cw_ref ref VSS 20f
* rdy: bpref to the amplitude loop, 50 um met1
cw_rdy rdy VSS 10f
* VAGC: across the core array to gmX's tails, 100 um met2
cw_vagc vagc VSS 20f
.ends section
