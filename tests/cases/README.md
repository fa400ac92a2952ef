# Test cases

| file | what it is |
|---|---|
| rlc_bandpass.sp | ngspice deck of a series RLC band-pass with f0 = 2.0 MHz and Q = 2 (w0 = 1/sqrt(LC), Q = sqrt(L/C)/R) |
| rlc_bandpass.txt | written by `ngspice -b rlc_bandpass.sp` in this folder: its AC sweep, as wrdata writes it |
| liberty_snippet.lib | two cells in the kit's Liberty form with round numbers: and2b_1 leaks 10 nW, its pin B has 2 fF and rise and fall energies of 1 and 2 fJ at 0.1 ns, 3 and 6 fJ at 1.0 ns; dfrtp_1 leaks 30 nW; 2.0 V |
| model4_section_a.txt | printed figures of a textbook section A of the fourth-order cascade (2.391 MHz, Q 2.87, textbook gm and node totals, no delay), in the form the model bench prints them, for cisquad.model4_bench's test |
| model4_section_b.txt | the same for section B (1.673 MHz, Q 2.87) |
| model4_cascade.spice | a stand-in for the cascade's cells with round sizes: a section cell, a single-section top with a 1:1 gmQ BP copy, and a two-section top (B written first) whose copies are 0.5:1 and 0.25:1 always on, with wire loads and a continuation line, for cisquad.model4_bench's netlist reading |
| model4_ac.sp | ngspice deck of two series RLC band-passes in cascade, 2.391 and 1.673 MHz at Q 2.874 each behind a unity buffer, IN behind 1 kohm: a fourth-order Butterworth band-pass at 2.0 MHz, 1.0 MHz wide |
| model4_ac.txt | written by `ngspice -b model4_ac.sp` in this folder: IN, BP_A and BP as cisquad.model4_bench's cascade deck writes them |
