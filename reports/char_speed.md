<!-- char_speed.md: CPU time and accuracy of the faster characteriser -->

# Characterisation speed and accuracy

## 1 Method

The characteriser of commit fa8a0cf simulated every table run over ten clock and data windows at a fixed step limit of 5 ps, and every trial of a constraint search from power-up, through a loading clock pulse and two settling phases with 4 ns margins ahead of the edge under test. The present one differs in four ways.

- A flip-flop's table runs are split in two at each input slew. The full run at the lightest load keeps all ten windows, because it also gives the pin capacitance and the energy of the clock and data pins. A shorter run covers the other six loads with seven windows, of which only the first and the two in which Q moves keep their full length. Both take their step from a truncation tolerance (reltol = 1e-6) under a limit of a tenth of the input ramp, instead of the fixed 5 ps.
- Each setup, hold or pulse-width search simulates its stimulus once, from power-up to 0.2 ns before the earliest edge that differs between its trials. Every trial then starts from the node voltages at that point (.ic, with the devices' inner nodes solved by the operating point) and ends half the corner's settling time (1.5 ns at tt, 3 ns at ss) after its last input ramp. The history before the edge under test is the one of fa8a0cf, clock pulses and margins included, and the step limit of each trial is unchanged.
- A search at the DFRFF's capped Q load first tries a bracket of 64 steps of the same 1/4096 grid around its answer at 2.2 fF (shifted 10 ps up), and bisects 6 steps inside it. Where that bracket does not hold the answer, the search goes on over the whole bracket.
- A trial fails on a swing back of Q only if Q passes half the supply by more than 0.1 % of it. fa8a0cf measured the swing from the crossing itself, where Q is at half the supply, so a clean trial could fail by rounding (section 4).

## 2 CPU time

The CPU time is that of the ngspice processes, taken per process with wait4 and summed by kind of run by `make char` (char/times.py). Delay, slew, internal energy and pin capacitance come from the same table runs and so share one row. Both runs were made on 8 cores (nproc = 8) with nothing else running, from a build/ without char/ and lib/.

The table below gives the CPU-minutes of the run before the change, at commit 96cf5aa (fa8a0cf with the CPU accounting only).

| Kind of run | tt | ss | Both |
|---|---|---|---|
| tables | 7.30 | 11.64 | 18.94 |
| setup | 9.59 | 12.55 | 22.14 |
| hold | 10.27 | 13.30 | 23.57 |
| pulse width | 5.44 | 6.95 | 12.39 |
| leakage | 0.16 | 0.15 | 0.31 |
| **all kinds** | 32.75 | 44.59 | 77.35 |
| slice_inv_x1 | 0.17 | 0.23 | 0.40 |
| slice_tgff_x1 | 7.06 | 10.55 | 17.61 |
| slice_frff_x1 | 8.94 | 11.55 | 20.49 |
| slice_dfrff_x1 | 16.58 | 22.25 | 38.84 |

`make char` took 10 min 27 s of wall time.

The table below gives the CPU-minutes of the run after the change, at the commit that carries this report.

| Kind of run | tt | ss | Both |
|---|---|---|---|
| tables | 2.23 | 2.53 | 4.76 |
| setup | 3.28 | 3.61 | 6.89 |
| hold | 2.98 | 3.48 | 6.46 |
| pulse width | 1.59 | 1.77 | 3.35 |
| leakage | 0.16 | 0.14 | 0.30 |
| **all kinds** | 10.24 | 11.52 | 21.76 |
| slice_inv_x1 | 0.13 | 0.20 | 0.33 |
| slice_tgff_x1 | 2.58 | 2.79 | 5.36 |
| slice_frff_x1 | 2.65 | 2.98 | 5.64 |
| slice_dfrff_x1 | 4.87 | 5.56 | 10.43 |

`make char` took 3 min 1 s of wall time. In this run, 2 of the 48 capped-load searches at ss and none at tt fell back to the whole bracket.

The 21.8 CPU-minutes are over the 14 that design review DR-23 sets for these four cells, so the row zeroflip:budget:characterisation stays on signoff/pending. The searches take 16.7 of them (setup 6.9, hold 6.5, pulse width 3.4), the table runs 4.8 and leakage 0.3. A search still runs 14 trials (9 at the DFRFF's capped load) at the step limit of fa8a0cf, a tenth of the faster ramp and at most 50 ps, and the DFRFF searches every constraint at two loads.

## 3 Accuracy

`make libdiff BASE=fa8a0cf` compares the Liberty files of fa8a0cf with the ones just built (char/libdiff.py, through liberty-parser), table by table and value by value. The bound of a delay, slew, setup, hold or pulse width is 1 % or 2 ps, whichever is wider, and that of a capacitance, leakage or energy 1 %, each of the value before the change. The table below gives the largest change of each kind at tt.

| Kind | Values | Bound | Largest change | Largest relative change | Worst share of bound | Out of bound |
|---|---|---|---|---|---|---|
| delay | 392 | 1% or 2 ps | 0.46 ps (0.05%) | 0.060% | 0.06 | 0 |
| slew | 392 | 1% or 2 ps | 1.17 ps (0.13%) | 0.332% | 0.19 | 0 |
| setup | 54 | 1% or 2 ps | 0.98 ps (0.27%) | 0.934% | 0.49 | 0 |
| hold | 54 | 1% or 2 ps | 0.98 ps (0.82%) | 1.639% | 0.49 | 0 |
| pulse width | 18 | 1% or 2 ps | 1.95 ps (0.50%) | 0.502% | 0.50 | 0 |
| capacitance | 21 | 1% | 0.060% | 0.060% | 0.06 | 0 |
| leakage | 30 | 1% | 0.000% | 0.000% | 0.00 | 0 |
| energy | 476 | 1% | 0.808% | 0.910% | 0.91 | 0 |

The table below gives the same at ss.

| Kind | Values | Bound | Largest change | Largest relative change | Worst share of bound | Out of bound |
|---|---|---|---|---|---|---|
| delay | 392 | 1% or 2 ps | 0.40 ps (0.03%) | 0.046% | 0.05 | 0 |
| slew | 392 | 1% or 2 ps | 1.08 ps (0.14%) | 0.291% | 0.21 | 0 |
| setup | 54 | 1% or 2 ps | 0.00 ps (0.00%) | 0.001% | 0.00 | 0 |
| hold | 54 | 1% or 2 ps | 336.91 ps (67.25%) | 67.251% | 67.25 | 1 |
| pulse width | 18 | 1% or 2 ps | 0.98 ps (0.16%) | 0.237% | 0.24 | 0 |
| capacitance | 21 | 1% | 0.037% | 0.043% | 0.04 | 0 |
| leakage | 30 | 1% | 0.000% | 0.000% | 0.00 | 0 |
| energy | 476 | 1% | 0.136% | 0.146% | 0.15 | 0 |

Every value but one is within its bound. The constraints move by at most one step of the search grid (0.98 ps), or two for a pulse width at tt. The worst energy is the rise energy of the TGFF at 0.08 pF, where the internal energy is a small remainder of the supply energy less the load's CV2. Leakage runs are unchanged. `signoff run` passes arcs at both corners (131 items) and rebuilt on the new files.

## 4 Listed miss

The hold time of slice_frff_x1 for D falling at ss, at 0.1 ns on D and on CLK, moves from 0.501 ns to 0.164 ns, past its bound. The value of fa8a0cf was wrong. Its search failed the trial at 0.5 ns although Q kept its old level and crossed 0.825 ns after the clock, as in the reference trial. The swing back was measured from the crossing itself and read 1.4998 V, 0.2 mV under half the supply, so the trial failed, and the bisection closed on 0.501 ns. The same search with the schedule of fa8a0cf and only the 0.1 % margin added gives 0.164 ns. That is 47 ps over the tt value, where the entries of the same table at 0.1 and 0.463 ns on CLK lie 42 to 73 ps over theirs. With the corrected entry, the worst hold slack of hk_regs at ss rises from 0.221 to 0.415 ns (reports/block.md), since no other value moved by more than 2 ps.

The constraint searches keep the history of fa8a0cf because a shorter one moves them. A probe with the first clock pulse of the DFRFF's setup search at ss held for 9.3 ns instead of 13.3 ns gave -14.65 ps against -13.67 ps for D rising at 0.463 ns on D and 2 ns on CLK. That case sits 0.2 ps inside the 1.3 rule of the capped load (DR-17), and the move failed the rule. The probe scripts are not part of the repository.
