# Release 2 repairs at tt

The repairs change two rules of characterisation. Every side state of an edge now runs at every
grid point, and each point takes its delay, transition and ECSM waveform from the state whose
output crosses the output threshold last there. Every input's capacitance is now taken with each
other clock of the cell at each level. The figures below come from the fresh-clone `.ci/run` of
commit 027c6bd on two cores (2026-12-20), unless a row names another run. The library written
before the repairs comes from `alcurve sim` and `alcurve lib` on commit cfa9d94, run on the same
day.

## 1. Side states at every point

The table gives, for each edge with side states, how often each state was the slowest over the
grid and the largest spread between states at one point, as `alcurve sim` printed them.

| edge | states | points where each state is the slowest | largest spread |
|---|---|---|---|
| dfrtp_4 RESET_B->Q fall | D = 0; D = 1; CLK = 1; CLK = 1 then D = 0 | 31, 0, 14, 4 of 49 | 10.95 % |
| dlclkp_1 CLK->GCLK fall | GATE = 1; GATE = 0 | 38, 25 of 63 | 1.18 % |
| sdfxtp_1 CLK->Q rise | D = 1; D = SCD = 1; SCD = SCE = 1; all three 1 | 14, 0, 2, 33 of 49 | 0.05 % |
| sdfxtp_1 CLK->Q fall | D = 0; D = 0, SCD = 1; SCE = 1; D = 0, SCE = 1 | 1, 1, 7, 40 of 49 | 0.07 % |

The whole-edge rule had chosen state 0 of dfrtp_4's clear (D = 0). The new rule takes CLK high
(states 2 and 3) at the small loads of the fast and middle slews. The largest change per edge
against the library written before, from `alcurve compare` (full text in
`side-state-change-tt.txt`), is given below. Every edge without side states is unchanged to the
last printed digit.

| edge | delay | transition | ECSM crossing |
|---|---|---|---|
| dfrtp_4 RESET_B->Q fall | +3.891 ps (+1.135 %) at 0.282311 ns, 1.607 fF; 18 of 49 entries changed | −8.442 ps (−12.22 %) at 0.0531329 ns, 16.6 fF; 18 of 49 | −10.961 ps (−3.19 %) at 0.0531329 ns, 16.6 fF, 0.036 V; 233 of 637 |
| dlclkp_1 CLK->GCLK fall | +0.282 ps (+0.064 %) at 1.5 ns, 1.298 fF; 35 of 63 | −1.262 ps (−1.21 %) at 0.282311 ns, 22.7 fF; 38 of 63 | −3.587 ps (−0.63 %) at 1.5 ns, 8.74 fF, 0.036 V; 481 of 819 |
| sdfxtp_1 CLK->Q rise | +0.130 ps (+0.009 %) at 0.0230506 ns, 163 fF; 15 of 49 | +0.011 ps (+0.002 %); 14 of 49 | +0.130 ps (+0.008 %); 195 of 637 |
| sdfxtp_1 CLK->Q fall | +0.054 ps (+0.024 %) at 0.122474 ns, 9.03 fF; 48 of 49 | −0.008 ps (−0.001 %); 39 of 49 | +0.060 ps (+0.004 %); 619 of 637 |

At dfrtp_4's clear, the states with CLK high and with CLK low cross 50 % within 0.1 ps of each
other at 0.0531329 ns and 16.6 fF, but the state with CLK high falls with a 12 % shorter
transition. The point takes that transition with its delay, so the written transition there lies
at the fast end of the range over states.

signoff's arcs check held the two edges whose table moved most against its own runs of every
state. The table is now the slowest where the review found it fast.

| item | table | ngspice over the states |
|---|---|---|
| dfrtp_4 RESET_B-Q fall delay, 122.5 ps, 0.5 fF | 263.1 ps | 260.7 to 262.0 ps |
| dfrtp_4 RESET_B-Q fall delay between points, 87.8 ps, 112.4 fF | 404.7 ps | 396.8 to 407.9 ps |
| dfrtp_4 RESET_B-Q fall slew between points | 147.6 ps | 139.4 to 143.4 ps |
| dlclkp_1 CLK-GCLK fall delay, 1075 ps, 22.7 fF | 470.3 ps | 469.4 to 470.1 ps |
| dlclkp_1 CLK-GCLK fall slew, same point | 115.8 ps | 112.1 to 115.3 ps |

`alcurve refine --jobs 5` judged the committed grids again with every state at each test point
(1480 runs in one round, 2026-12-20, on commit 16eb9bf). No interval passed half the ECSM bound,
so no grid changed. `alcurve check ecsm` found every edge within the bound, the largest share
0.48 (edfxtp_1 CLK->Q rise), and dfrtp_4 RESET_B->Q fall at 0.39. `alcurve check playback` kept
all 861 points within 10 %, the largest +1.34 % (dlclkp_1 CLK->GCLK rise, buf_2 alone).

## 2. Pin capacitance over states

The table gives dlclkp_1's GATE in both states of CLK, in fF, from the raw results of the same
run. The state with CLK low has the larger mean and is written.

| state | rise | fall | mean |
|---|---|---|---|
| CLK low, GATE low (latch open, M0 follows) | 1.2846 | 1.2658 | 1.2752 |
| CLK high after CLK low with GATE low (latch holding) | 1.2050 | 1.1408 | 1.1729 |

The written capacitance of the pins below changed against the library written before. In the
first six rows the state with CLK high is now the larger. In the last three, rise and fall now
come from one state, where the largest of each had been taken apart.

| pin | before, fF | after, fF |
|---|---|---|
| dfrtp_4 D | 1.08949 | 1.08986 |
| dfrtp_4 RESET_B | 1.89137 | 1.89254 |
| dfxbp_2 D | 1.08949 | 1.08986 |
| sdfxtp_1 D | 1.32964 | 1.33136 |
| sdfxtp_1 SCD | 1.27477 | 1.27708 |
| sdfxtp_1 SCE | 2.26749 | 2.26875 |
| dfxbp_2 CLK | 1.33073 | 1.33072 |
| edfxtp_1 CLK | 1.33087 | 1.33086 |
| sdfxtp_1 CLK | 1.33073 | 1.33073 (sixth digit) |

dlxtn_1's D is not taken with GATE_N low, because the latch is then transparent and Q follows
D. Its cell file says so in `skip_reason`.
