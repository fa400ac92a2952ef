# Test cases

| file | what it is |
|---|---|
| rlc_bandpass.sp | ngspice deck of a series RLC band-pass with f0 = 2.0 MHz and Q = 2 (w0 = 1/sqrt(LC), Q = sqrt(L/C)/R) |
| rlc_bandpass.txt | written by `ngspice -b rlc_bandpass.sp` in this folder: its AC sweep, as wrdata writes it |
| liberty_snippet.lib | two cells in the kit's Liberty form with round numbers: and2b_1 leaks 10 nW, its pin B has 2 fF and rise and fall energies of 1 and 2 fJ at 0.1 ns, 3 and 6 fJ at 1.0 ns; dfrtp_1 leaks 30 nW; 2.0 V |
| model4_section_a.txt | printed figures of a textbook section A of the fourth-order cascade (2.391 MHz, Q 2.87, textbook gm and node totals, no delay), in the form the model bench prints them, for cisquad.model4_bench's test |
| model4_section_b.txt | the same for section B (1.673 MHz, Q 2.87) |
