.subckt vdga IN P W BP LP HP VCM VBN VAGC TE PD VDDA VSS
xcore IN P W BP LP VCM VBN VAGC TE PD dpa dna dpb dnb dpq dnq dpc dnc dpx dnx VDDA VSS vdga_core
xmirror dpa dna dpb dnb dpq dnq dpc dnc dpx dnx BP LP HP W VBN TE PD VDDA VSS vdga_mirror
.ends vdga
