# DTMOST characterisation

The diodes of ORTAB are DTMOSTs: sg13_lv_pmos devices whose gate, drain and n-well are tied to
vss, with the source as anode. The p+ source to n-well junction is forward biased and its current
stays in the model, since the kit's MOS subcircuit derives the junction areas from w and ng. This
page gives the figures that set the unit, N and R2/R1. Every figure on it comes from `make char`
(deck char/dtmost.sp, extraction char/dtmost_extract.py, report build/char/report.txt), run on
2026-12-25 with ngspice-45 and the ihp-sg13g2 models at mos_tt, mos_ss and mos_ff.

## The unit

| quantity | value |
|---|---|
| unit | sg13_lv_pmos w=80u l=1u ng=8 (10 um fingers, the widest that PSP takes), gate area 80 um2 |
| N | 8 (D2 is eight units, each its own instance) |
| D1 current | 5 uA at 27 C, PTAT through R1 (4.25 uA at -20 C, 6.01 uA at 85 C) |
| current density at 27 C | 62 nA per square in D1, 7.8 nA per square in D2 |

A long channel keeps the local ideality flat at low density (its flattest value, n_ref in the
window table below, is 1.02 to 1.03 at ss and tt and 1.06 at ff and 85 C). The 80 um2 of gate hold
the unit's sigma(Vt) near 2.2 mV um / sqrt(80 um2) = 0.25 mV. At 5 uA, D1 runs in moderate
inversion, where the ideality is 1.25.

## Figures at the D1 current

| corner | dV_D/dT at 5 uA | V_gap,eff (0 K) | ideality at 27 C | V_D1 at 27 C | dV at 27 C | d(dV)/dT | zero-TC R2/R1 |
|---|---|---|---|---|---|---|---|
| tt | -0.659 mV/K | 0.478 V | 1.249 | 282.6 mV | 59.94 mV | 201.4 uV/K | 2.763 |
| ss | -0.656 mV/K | 0.515 V | 1.250 | 320.6 mV | 59.84 mV | 202.9 uV/K | 2.731 |
| ff | -0.660 mV/K | 0.439 V | 1.248 | 243.1 mV | 60.02 mV | 199.2 uV/K | 2.798 |

The zero-TC ratio is R2/R1 = (|dV_D/dT|_I - m k/q) / (d dV/dT), where the PTAT bias adds
m k/q = n (1 - T TC_R) k/q to the slope of D1 (TC_R of rppd is 170 ppm/K). It moves by 2.5 %
between the slow and fast corners, so one tap serves all three. The core's R2 taps run from 54 to
85 units of R1's 25 (2.16 to 3.40); the default code 16 gives 2.80.

## Exponential window and the design review's rule R4

The window is where 1 - exp(-V/VT) is within 2 % of 1 (above 3.9 VT) and the corrected local
ideality stays within 5 % of its flattest value.

| corner and temperature | window | V_D1 | V_D2 | 4 VT |
|---|---|---|---|---|
| ss, -20 C | 85 to 305 mV | 342.8 mV | 292.1 mV | 87.3 mV |
| tt, -20 C | 85 to 267 mV | 305.0 mV | 254.1 mV | 87.3 mV |
| tt, 85 C | 121 to 197 mV | 247.4 mV | 175.4 mV | 123.5 mV |
| ff, 85 C | 121 to 172 mV | 207.8 mV | 136.0 mV | 123.5 mV |

V_D2 stays 12.3 mV above 4 VT at ff and 85 C, so the drain term costs D2 under 2 % of its
current there. D1 lies 38 mV above the window's top at ss and -20 C, so R4's second condition is
not met. The two conditions can't hold together with one unit for N of 2 or more: the window's top
sits near 6 nA per square at ss and -20 C, while V_D2 of 4 VT at ff and 85 C needs about 9 nA per
square in D2, and D1 runs N times denser than D2. The unit was chosen by the figure that R4
protects, the TC. The report also solves the core from these tables with an ideal op-amp and ideal
sources (R1 of 11.99 kOhm set for 5 uA at tt and scaled by rppd's corners, R2/R1 = 2.763 at all
three): its box TC is 54.9, 59.4 and 72.6 ppm/C at tt, ss and ff. The `tc` bench holds the whole
circuit to the specification's 200 ppm/C at every corner.
