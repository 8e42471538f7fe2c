# Leakage window at tt

Each leakage run rests 1 ms after its last phase and averages the VPWR and VPB currents over
the next 1 ms, with a step bound of 10 µs and gmin at 1e-18 S. The figures below come from
commit aec9d84 on 2026-12-20: the window test (`cargo test --release --locked --test
leakage_window -- --nocapture`) and `alcurve sim --cell sky130_fd_sc_hd__dfxbp_2 --jobs 2` and
`alcurve sim --cell sky130_fd_sc_hd__dlxtn_1 --jobs 2`.

## 1. Window and step bound

The test runs the eight states of dfxbp_2 three times in sessions of their own: as `alcurve sim`
runs them, with a window of 2 ms, and with a step bound of 1 µs. Every current of every state
must agree with the first run within 5 %. The table gives the largest difference over the
eight states.

| second run | VPWR | VPB |
|---|---|---|
| window of 2 ms | 0.064 % (`!CLK&!D&Q&!Q_N`) | below 0.001 % |
| step bound of 1 µs | 0.014 % (`!CLK&!D&Q&!Q_N`) | 0.002 % (`!CLK&!D&Q&!Q_N`) |

The settling time was chosen from a deck written outside the tool for dfxbp_2 (stored 0, CLK = 0, D = 0,
100 ms at step bounds of 1 µs and 100 µs). The VPWR current fell from 36 pA over 9 to 27 ns to
0.94 pA over 0.24 to 0.73 µs and changed by less than 0.1 % between 177 µs and 1.6 ms. Over
14 to 43 ms it read 2.6 % higher, a drift of 0.014 pA against a total of 12.5 pA. The VPB
current held 11.99 pA within 0.01 % from 177 µs on.

The same deck, with stored 1, CLK = 1 and D = 1 over 1 to 2 ms, gave the effect of gmin on the
currents drawn. The table lists them.

| gmin | VPWR | VPB |
|---|---|---|
| 1e-12 S (ngspice's default) | 14.93 pA | 29.81 pA |
| 1e-15 S | 0.515 pA | 12.86 pA |
| 1e-18 S | 0.500 pA | 12.85 pA |

Setting abstol to 1e-15 A in place of its default changed no figure by more than 0.001 %.

## 2. Results of two cells

The states of dfxbp_2 and dlxtn_1 follow, as `alcurve sim` printed them. The power is the sum
of both currents times 1.8 V (the voltage_map value of VPWR and VPB), in nW. It was worked out
from the raw results, not by `alcurve lib`, which was not run.

| cell | when | runs | VPWR (pA) | VPB (pA) | power (nW) |
|---|---|---|---|---|---|
| dfxbp_2 | `!CLK&!D&!Q&Q_N` | 1 | 0.508 | 11.976 | 0.022473 |
| dfxbp_2 | `!CLK&D&!Q&Q_N` | 1 | 0.608 | 12.798 | 0.024131 |
| dfxbp_2 | `CLK&!D&!Q&Q_N` | 1 | 0.545 | 9.636 | 0.018326 |
| dfxbp_2 | `CLK&D&!Q&Q_N` | 1 | 0.540 | 14.154 | 0.026448 |
| dfxbp_2 | `!CLK&!D&Q&!Q_N` | 1 | 0.542 | 9.683 | 0.018405 |
| dfxbp_2 | `!CLK&D&Q&!Q_N` | 1 | 0.536 | 10.508 | 0.019879 |
| dfxbp_2 | `CLK&!D&Q&!Q_N` | 1 | 0.591 | 8.331 | 0.016059 |
| dfxbp_2 | `CLK&D&Q&!Q_N` | 1 | 0.500 | 12.848 | 0.024026 |
| dlxtn_1 | `!D&!GATE_N&!Q` | 2 | 0.214 | 5.293 | 0.009911 |
| dlxtn_1 | `!D&GATE_N&!Q` | 1 | 0.212 | 5.316 | 0.009951 |
| dlxtn_1 | `D&!GATE_N&Q` | 2 | 0.257 | 4.385 | 0.008356 |
| dlxtn_1 | `D&GATE_N&!Q` | 1 | 0.184 | 6.750 | 0.012482 |
| dlxtn_1 | `!D&GATE_N&Q` | 1 | 0.318 | 2.947 | 0.005876 |
| dlxtn_1 | `D&GATE_N&Q` | 1 | 0.243 | 4.385 | 0.008330 |

The mean over the states, written as `cell_leakage_power`, is 0.021218 nW for dfxbp_2 and
0.009151 nW for dlxtn_1. In every state VPB carries more than 90 % of the current.
