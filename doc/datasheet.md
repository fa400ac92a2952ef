# CISQUAD datasheet

CISQUAD is a second-order gm-C band-pass filter centred at 2.0 MHz with a Q of 2, for the low-IF path of a
duty-cycled SKY130 receiver. It also gives low-pass and high-pass outputs. In test mode the same
transconductors and capacitors form a quadrature oscillator at the filter's centre frequency, and an on-chip
counter reports that frequency as a number, so that production test needs no sweep.

## Operation

We set the centre frequency with the reference current: the transconductors' gm follows IREF, and
f0 = sqrt(gmA gmB / (C1 C2)) / 2 pi. The Q follows from the damping at BP, Q = w0 C1 / (1/R1 + gmQ), in which
gmQ is one unit of the four in gmA, so Q holds at a fixed f0 whatever the current.

The filter's transfer functions, with D(s) = s^2 + s (1/R1 + gmQ)/C1 + gmA gmB/(C1 C2):

| output | transfer from IN |
|---|---|
| BP | (gmA/C1) s / D(s) |
| LP | gmA gmB / (C1 C2) / D(s) |
| HP | -gmA R2 (1 - LP/IN) = -gmA R2 s (s + w0/Q) / D(s) |

The HP output has the numerator s (s + w0/Q), not the s^2 of the reference paper's eq. 6 (section 3), because
it is taken as the current of gmA's second output into R2.

IN is driven from a source of up to 1 kohm with its DC level at VDDA/2. Each output drives a gate load (an
nfet_01v8 of W = 5 um, L = 0.5 um in the benches); none is buffered.

## Pins

| pin | direction | function |
|---|---|---|
| VDDA, VSS | supply | 1.62-1.98 V |
| IN | input | IF input, DC at VDDA/2 |
| IREF | input | reference current sunk into the pin; span 3.2-32 uA |
| PD | input | power-down, active high, VDDA logic |
| TE | input | test enable, active high, VDDA logic |
| LP, BP, HP | output | filter outputs |
| SLICE | output | oscillator, sliced, rail to rail; 0 unless TE is high and PD low |
| CLK | input (counter) | 16 MHz reference |
| WIN_LO[9:0], WIN_HI[9:0] | input (counter) | pass window, in counts |
| COUNT[9:0], PASS, DONE | output (counter) | reference cycles in 16 oscillator periods; COUNT in the window; done |

## Tester procedure

1. Power up with PD high, which also clears the counter (its registers start at random), then set IREF for the
   filter's intended centre frequency and take PD low.
2. Hold IN at its DC level for at least 5 us, so that no signal remains in the filter.
3. Set WIN_LO and WIN_HI. COUNT is 256 MHz / f_osc: 128 at 2.0 MHz, one count is 0.8%. For 2.0 MHz +-5%,
   use 122 to 135.
4. Raise TE. The counter ignores the first 8 rising SLICE edges while the oscillation settles, then counts CLK
   cycles over the next 16 periods.
5. Wait for DONE, at most 4096 CLK cycles (256 us) after TE rises. Read COUNT and PASS while TE is high.
   A timeout ends with DONE = 1, PASS = 0 and COUNT = 1023; COUNT also saturates at 1023 below 250 kHz.
6. Take TE low. TE low or PD high clears the counter, so each TE rise starts a fresh measurement.

The counted frequency agrees with the filter's centre frequency within the specification's 5% (see
Results in the README for the figures of the current design and the runs that made them).

## Behavioural model

The model (cisquad.model) solves the filter's nodal equations at BP, LP, HP and VCM with every block
parameter taken at the corner by the model bench's own block decks, at the IREF that its whole-filter AC run
trims to 2.0 MHz. It carries the reference paper's non-ideal terms (section 5): each transconductance with its
transfer error as a delay, the conductance and capacitance at each output, the kit's C1, C2, R1 and R2 at the
design's sizes, and the vcm buffer's impedance. BP distortion comes from polynomial fits of the measured
large-signal currents by harmonic balance, and BP noise from ngspice .noise of the whole filter.

| figure (model bench) | typical | slow | fast |
|---|---|---|---|
| IREF for 2.0 MHz (uA) | 14.10 | 17.30 | 11.67 |
| f0, transistors (MHz) | 2.0060 | 2.0061 | 2.0082 |
| f0, model (MHz) | 2.0157 | 2.0169 | 2.0178 |
| f0 error of the model (%) | +0.48 | +0.54 | +0.47 |
| Q, transistors / model | 1.992 / 1.984 | 2.166 / 2.141 | 1.790 / 1.791 |
| gm law k of gmA (gm ~ IREF^k) | 0.777 | 0.803 | 0.767 |
| test-mode frequency against f0, model (%) | +0.29 | +0.30 | -0.04 |
| excess loop gain beta Q - 1, model | 0.44 | 0.58 | 0.25 |
| BP THD with 50 mV in, model (dBc) | -46.9 | -49.7 | -45.7 |
| BP at -34 dBc THD (mV peak) | 161 | 157 | 143 |
| BP noise, 1-3 MHz (uV rms) | 186 | 177 | 193 |
| dynamic range, estimate (dB) | 55.7 | 56.0 | 54.4 |

The dynamic range is an estimate: the largest BP swing at which the model's THD reaches -34 dBc, over the
BP noise from .noise integrated over 1-3 MHz. The model's test-mode frequency is that of the linear loop,
without the amplitude clamp, whose own pull on the count (L-1 of the design review) it does not hold.

## Power-down

With PD high the reference path opens and the IREF pin is pulled to VDDA, all bias lines go to their off
rail, BP, LP, HP and the mid-rail reference are clamped to VSS, SLICE is held at 0 and the counter's clock is
gated at its first cell.

The reference clock may keep running in power-down. Its first cell is an and2b_1 with CLK on the input that
has no inverter of its own, and PD holds that cell's output low, so only the pin itself switches. The kit's
clock-gating cell behind it opens only with TE high and PD low.

| part, pd bench at fast (ff, 1.98 V, 85 C) | current | from |
|---|---|---|
| analog blocks, with the IREF mirror | 0.005 uA | transistors, extracted core |
| counter leakage | 1.001 uA | estimate: 179 cells of a quick synthesis, sky130_fd_sc_hd__ff_100C_1v95 |
| counter clock pin at 16 MHz | 0.055 uA | estimate: the same file, 0.9 ns edges |
| total | 1.061 uA | against 1 uA: missed |

The Liberty file is the kit's ff file nearest 85 C and 1.98 V, and it leaks far more than the kit's transistor
models (the design notes give the cells). The counter as kit transistors draws 0.020 uA at the same corner
(bench counter_pd, with no junction areas in the kit's cell SPICE).

## Counter implementation

The counter goes through the kit's stock OpenROAD flow for sky130hd (`make flow`), timed at the flow's slow
(ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a 5% early and late derate at 16 MHz.
SLICE, TE and PD are bounded to 5 ns and WIN_LO, WIN_HI to one clock period, with no hold check, because
they are asynchronous or held through the measurement.

| figure (logic_flow) | value |
|---|---|
| route violations | 0 |
| worst setup slack | 4.04 ns (slow, PD into the clock-gating cell) |
| worst hold slack | 0.159 ns (fast) |
| cells | 281: 34 flip-flops, one clock-gating cell |
| core area | 5540 um2 |
