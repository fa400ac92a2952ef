# Test cases

| file | what it is |
|---|---|
| rlc_bandpass.sp | ngspice deck of a series RLC band-pass with f0 = 2.0 MHz and Q = 2 (w0 = 1/sqrt(LC), Q = sqrt(L/C)/R) |
| rlc_bandpass.txt | written by `ngspice -b rlc_bandpass.sp` in this folder: its AC sweep, as wrdata writes it |
