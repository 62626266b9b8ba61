# zeroflip-hvslice

## 1 Design

zeroflip-hvslice is a library of upset-hardened register slices for the 3.3 V domain of IHP SG13G2, meant for radiation-tolerant configuration and housekeeping registers. Every transistor is an sg13_hv_nmos or sg13_hv_pmos with a 0.45 um gate, drawn by the library's own KLayout PCells (`hvslice`: hv_mos_stack, hv_inverter, hv_tgate, hv_guard_gate). All slices share one template, `template/slice.toml`, which sets the 0.48 x 5.46 um site, the Metal1 rails and tracks, the Metal2 pin tracks, the device bands, wells, implants and taps. Any slice therefore abuts any other in a row, in every flip.

The template loader refuses a value that breaks any of its 32 rule checks or 4 site-grid equalities and lists every one it breaks. tests/test_template.py holds a case one grid step past each of the 36 and a case at each limit where the committed template does not sit on it, and tests/test_pcells.py pins the default parameters of the four PCells and the gate length and widths they draw.

Each cell has a layout script, a hand-written schematic and a cell description in `cells/CELL/`. The layout is rebuilt from source on every build, and the LEF abstract is generated from that GDS and the template.

## 2 Cells

The cells drawn so far are listed below. Areas come from the LEF abstracts (`make reports`, reports/area.md).

| Cell | Function | Transistors | Size (um) | Area (um2) |
|---|---|---|---|---|
| slice_inv_x1 | Y = !A | 2 | 1.44 x 5.46 | 7.86 |
| slice_buf_x2 | X = A, clock buffer | 4 | 3.84 x 5.46 | 20.97 |
| slice_nand2 | Y = !(A & B) | 4 | 2.40 x 5.46 | 13.10 |
| slice_tgff_x1 | Q = D at rising CLK | 24 | 11.52 x 5.46 | 62.90 |
| slice_frff_x1 | Q = D at rising CLK, hardened at CLK = 1 | 26 | 12.96 x 5.46 | 70.76 |
| slice_dfrff_x1 | Q = D at rising CLK, hardened at CLK = 0 and 1 | 32 | 23.04 x 5.46 | 125.80 |
| slice_ggff_x1 | Q = D at rising CLK, comparison | 36 | 17.76 x 5.46 | 96.97 |
| slice_tie | HI = 1, LO = 0 | 4 | 2.40 x 5.46 | 13.10 |
| slice_fill | filler, rails, wells, implants and taps | 0 | 0.48 x 5.46 | 2.62 |
| slice_tap | tap and row endcap, rails, wells, implants and taps | 0 | 0.48 x 5.46 | 2.62 |

Every slice carries its own ntap and ptap strips under the rails, so no row needs a tap cell between its slices. slice_tap is one site of the same frame, with CLASS CORE WELLTAP in its LEF. It is named as the library's tap in signoff/hvslice.toml, and block/flow.tcl places it as the endcap at both ends of every row (tapcell -endcap_master). It has no Liberty timing, only its area. The inverter has Wn = 0.74 um and Wp = 1.80 um. Its rise over fall delay at a fanout of four is judged at the typical corner by the bench `inv_balance` under `signoff run` (spec rows inv_rise_over_fall_max and _min, 0.8333 to 1.2).

The two-input NAND (slice_nand2) has two series NMOS of 0.78 um, the most that the NMOS band holds, and two parallel PMOS of 1.47 um. A drives the NMOS next to the output. The devices stand on two straight gate lines from n to p as in the tie, with the n side drawn as two fingers in series through the labelled middle column x. Wp was chosen on the extracted cell so that the rise over fall delay at a fanout of four slice_inv_x1 inputs lies nearest 1 from both inputs. The bench `nand_balance` (cells/slice_nand2/slice_nand2_balance.sp) holds both between 0.8333 and 1.2 at tt (rows nand_rise_over_fall and nand_rise_over_fall_b). `signoff sim signoff/hvslice.toml nand_balance` gave the figures below on the extracted cell.

| Corner | Rise from A (ps) | Fall from A (ps) | Rise over fall, A | Rise from B (ps) | Fall from B (ps) | Rise over fall, B |
|---|---|---|---|---|---|---|
| tt | 163.7 | 165.9 | 0.986 | 170.9 | 167.7 | 1.019 |
| ss | 243.1 | 253.9 | 0.957 | 254.4 | 255.6 | 0.995 |

The tie slice (slice_tie) gives one constant of each level. HI is the drain of a PMOS whose gate is held low by a diode-connected NMOS, and LO the drain of an NMOS whose gate is held high by a diode-connected PMOS, all four devices 0.74 um wide. No gate sits on a rail, and the cell has one stable state only. HI carries p diffusion alone and LO n diffusion alone, so a strike in either output's own implant sense drives it toward its own rail. The inner nodes likewise carry only the diffusion whose strike pushes them further toward the level they hold (x p diffusion at VDD, y n diffusion at VSS). Its Liberty gives the functions "1" and "0", no pin capacitance and no arc. The supply current of its one state lies under ngspice's current tolerance of 1e-16 A in the leakage run, so its leakage is stated at that tolerance times the supply, 3.3e-4 pW at tt and 3.0e-4 pW at ss, as a bound. tests/test_tie.py holds this bound against an operating point at a hundredth of that tolerance, which also puts HI and LO at their rails. The bench `tie_strike` (cells/slice_tie/slice_tie_strike.sp) strikes HI, LO, x and y in turn with 1000 fC, each output driving four inverter inputs, and reads the output each strike bears on 10 ns later. Its rows (tie_hi_back, tie_lo_back, tie_lo_back_after_x and tie_hi_back_after_y) hold each within 10 % of its rail. `signoff sim signoff/hvslice.toml tie_strike` gave the figures below on the extracted cell.

| Corner | HI after HI struck | LO after LO struck | LO after x struck | HI after y struck |
|---|---|---|---|---|
| tt | 3.0e-6 | 1.5e-6 | 1.5e-6 | 2.9e-6 |
| ss | 7.3e-6 | 3.1e-6 | 3.1e-6 | 7.0e-6 |

The figures are the distance from the rail 10 ns after the strike, as a share of the supply. During the strike the struck node reaches 15 to 62 V from its rail, because the kit's junction model turns linear above its IMAX of 2.0 mA (NMOS) and 2.5 mA (PMOS) and no longer clamps the node. These peaks are an artefact of the current-source strike and are not judged.

The clock buffer (slice_buf_x2) is two inverters of 0.74/2.00 um devices, the second of two fingers. It is sized for the clock of the register bank, eight CLK pins of slice_dfrff_x1 (9.37 fF each at tt) and a Metal2 bridge over eight rows (4.06 fF from the kit's technology LEF), 79.0 fF in all. Its P devices are wider than the inverter's so that the rising output slew at that load comes within 20 % of the falling one. The bench `buf_balance` (cells/slice_buf_x2/slice_buf_x2_balance.sp) drives the eight CLK pins from a 0.463 ns ramp on A, and the spec rows buf_rise_over_fall and buf_slew_rise_over_fall hold both ratios between 0.8333 and 1.2 at tt. `signoff sim signoff/hvslice.toml buf_balance` gave the figures below on the extracted cell.

| Corner | Delay, rise (ns) | Delay, fall (ns) | Slew, rise (ns) | Slew, fall (ns) |
|---|---|---|---|---|
| tt | 0.330 | 0.360 | 0.259 | 0.231 |
| ss | 0.471 | 0.476 | 0.393 | 0.327 |

The TGFF slice (slice_tgff_x1) is the baseline that the hardened flip-flops are measured against. It is three diffusion strips of hv_mos_stack devices (Wn = 0.45 um, Wp = 1.05 um) under a channel of seven Metal1 rows, with Metal2 straps joining the n and p columns. D, CLK and Q sit on the first, second and last Metal2 tracks, and the storage nodes m1, m2, mf, s1, s2 and sf carry Metal1 labels for probes. Its area is 1.28 times that of the kit's 1.2 V sg13g2_dfrbpq_1 (reports/area.md), and `signoff run` holds it to the library's goal of 80 um2.

The feedback recovery flip-flop (slice_frff_x1) is the TGFF with its master feedback inverter replaced by a guard gate on m2 and sf, so the master is restored from the slave while CLK = 1. It keeps the TGFF's device widths and channel, and the guard gate's inner nodes ma and mb sit on a contacted column of their own, labelled like the storage nodes. Its master forward inverter (m1 to m2) is 0.9 um long, the point of the sizing sweep (section 6) with the highest least critical charge inside the area limit. It is 27 sites wide, 1.125 times the TGFF (the specification allows 1.15). A strip may hold gates of two lengths, drawn as abutted hv_mos_stack instances that share their middle column. At a rising edge that loads a new D, mf still floats at the old level when the feedback gate joins it to m1. The bench `frff_edge` (cells/slice_frff_x1/slice_frff_x1_edge.sp) moves D from 0.35 ns (just over its setup time at ss) to 2 ns before the edge and holds m1 at least 0.3 V clear of half the supply at both corners (row frff_edge_m1_margin).

The dual feedback recovery flip-flop (slice_dfrff_x1) also replaces the slave feedback inverter by a guard gate on s2 and qd, where qd is a delayed copy of s2 from an inverter pair of its own (s2 to qx to qd). The output inverter is driven from qd, so Q lies outside the slave loop, while qx is a storage node of it and carries a Metal1 label. The paper takes qd from Q, which is 30 transistors, and the pair makes 32 (reports/transistors.md). It is drawn at the point that the sizing sweep chose (section 6), with both forward inverters at L = 0.9 um and the two guard gates and the two clock inverters of two fingers each, and the master forward inverter has two fingers as well. At an edge that loads a new D, s1 and the floating mf share their old charge onto m2 and m1, and once m2 leaves its rail the master guard gate's stack that agrees with the old sf pulls m1 toward the old value until sf turns. The second finger holds m2 near its rail and doubles the gate capacitance on m1, so that every write lands over the operating range below. The second finger of each guard-gate stack stands on the far side of a shared supply column, and its inner nodes join the first finger's by Metal2 across the middle of the diffusion. The channel rows of this cell are found by a search (hvslice.channel.assign_rows) that keeps M1.b between the nets of a row and every split gate's two nets two rows apart. It is 48 sites wide, 2.00 times the TGFF against the paper's 1.18, and its CLK pin is 9.37 fF at tt. After each edge that loads a new D, sf floats until qd has followed s2, so mf floats and m1 is only dynamic. This write window no longer moves with the load on Q, so Q's max_capacitance is 0.08 pF like that of the other slices, and the constraints are searched at 2.2 fF alone. The bench `dfrff_window` (cells/slice_dfrff_x1/slice_dfrff_x1_window.sp) measures the window at 0.5 fF and at 0.08 pF, and the datasheet prints both. Its rows hold both under 2 ns and under 1.85 ns (dfrff_write_window, dfrff_write_window_light and their _margin rows), and the two within 5 % of each other (dfrff_write_window_load, from scripts/window_spread.py). The load study reports/dfrff_qload.md (`make qload`) gives the widths, the setup time and the window from 0.5 fF to 0.08 pF.

The guard-gate flip-flop (slice_ggff_x1) is the comparison slice of the feedback recovery FF paper. It is the TGFF with both feedback inverters replaced by guard gates whose second input is their own direct input delayed by an inverter pair (m2 to mx to md in the master, s2 to sx to sd in the slave), 36 transistors at the TGFF's device sizes, so that it is compared as the paper compares it. A pulse on m2 or s2 shorter than the pair's delay leaves the feedback node floating instead of turning it. It is drawn as five diffusion strips: the input inverter and the master with its guard gate (ma over mb) beside the CLK inverter, the master's delay pair, the cp inverter with the slave, its guard gate (sa over sb) and forward inverter, the slave's delay pair, and the output inverter. The eight inverter outputs each end a strip, and both ends of the cell are supply columns so that no strap comes near the D or Q pin, so it takes 37 sites, 1.54 times the TGFF's area against the paper's 1.47. The master guard gate waits for md, so mf can float at the old level when the feedback gate joins it to m1 at an edge that loads a new D. The bench `ggff_edge` (cells/slice_ggff_x1/slice_ggff_x1_edge.sp) checks it as `frff_edge` checks the FRFF, from 0.25 ns (just over its setup time at ss) to 2 ns before the edge, and `signoff sim` gave m1 1.33 V (tt) and 0.59 V (ss) clear of half the supply against the row's 0.3 V.

The DFRFF's master guard gate waits for sf, and sf for qd, so at an edge that loads a new D its mf floats at the old level longest of the three guard-gate cells. The bench `dfrff_edge` (cells/slice_dfrff_x1/slice_dfrff_x1_edge.sp) checks it as `frff_edge` checks the FRFF, from 0.6 ns (just over its setup time at ss) to 2 ns before the edge. At ss with D 0.6 ns early, m1 finishes its move only once sf turns, over 2 ns after the edge, so where m1 has not made 90 % of its move inside the watch, the watch starts at the edge. `signoff sim` gave m1 0.66 V (tt) and 0.34 V (ss) clear of half the supply against the row's 0.3 V.

Every flip-flop is written over the range of the kit's 3.3 V I/O library, on typical, slow and fast silicon at 3.0, 3.3 and 3.6 V and -40, 25 and 125 C, 27 crossings in all. The locked corners are tt and ss at one supply and temperature each, so the bench `range_write` (char/write_range.py) writes the header of each crossing with the kit's model sections itself and runs once. Each flip-flop loads 0, 1 and 0 at edges 20 ns apart, once from ideal 0.463 ns ramps with D 5 ns before the edge, and once with its CLK through a slice_buf_x2 of its own loaded with 70 fF and D 0.7 ns before the buffer's input edge. Q is sampled 9 and 19 ns after each edge, and m1 is watched for 2 ns after each edge that writes a new value, as in `frff_edge`. The bench `bank_range_write` runs regbank8_dfrff with CLK and each D through a slice_inv_x1, Q[3:0] at 2.2 fF and Q[7:4] at 80 fF, each with an inverter input, through the words 00, FF, 55, AA, 01, FE, 80, 7F and 00 at 50 MHz, with D moving 5 ns before each edge and every Q sampled 9 and 19 ns after it, 144 samples a crossing, at five crossings where the master guard gate's stack conducts most from a sagging m2 (fast silicon at 125 C and 3.0, 3.3 and 3.6 V, fast silicon at 3.6 V and -40 C, and typical silicon at 3.6 V and 125 C). The rows allow no wrong sample and hold m1 at least 0.3 V clear of half the supply. The `signoff run` of repair R5 gave the figures below; a test holds the DFRFF's samples and margin at one crossing to a plain deck read with .meas.

| Cell | Wrong samples | Least m1 margin (V) | At |
|---|---|---|---|
| slice_tgff_x1 | 0 of 270 | 1.38 | ff, 3.0 V, 125 C |
| slice_frff_x1 | 0 of 270 | 0.77 | ss, 3.0 V, -40 C |
| slice_dfrff_x1 | 0 of 270 | 0.62 | ss, 3.0 V, -40 C |
| slice_ggff_x1 | 0 of 270 | 1.31 | ff, 3.0 V, 125 C |
| regbank8_dfrff | 0 of 720 | | |

The benches take their figures at a 20 ps step limit, which reads the DFRFF's margin up to 6 mV over a 5 ps one at the five crossings compared. Run alone on 8 cores they took 13.6 and 9.8 CPU-minutes (112 and 125 s wall).

A strike on the TGFF's clock node cn, with D moved away from the stored Q, makes a false clock pulse that loads the new D. The bench `tgff_clock_strike` (seu/tgff_clock_strike.sp) shows it on the extracted cell at the typical corner under `signoff run`: Q holds after 40 fC on cn and takes the new D after 80 fC, at CLK = 0 and at CLK = 1. Its rows are printed only, because the TGFF is the unhardened baseline, and the hardened cells' clock nodes are judged in step D3.

## 3 Models

The characteriser in `char/` simulates the netlists that `signoff extract` writes, with ngspice in batch mode, one thread and one run folder a job, and the model sections that `signoff` loads at each corner. It follows the units, thresholds and table shapes of the kit's sg13g2_stdcell Liberty (ns, pF, 50 % delay points, 20 % to 80 % slews, 7 x 7 delay and slew tables, 3 x 3 constraint tables) with a straight-ramp input edge. Setup, hold and minimum pulse width are bisections of 12 steps inside one ngspice process, on the criterion written in each Liberty header. The bisection runs under the step limit of the table runs, and its answer is then taken again at a 5 ps limit in the same process. A trial at the high end sets the delays that the push-out is judged against, and the answer is tried and moved out, or in where it passes, by 1, 2, 4 and more grid steps and then halved, until a passing time lies one grid step over a failing one. The search's history run uses the same 5 ps limit. ngspice stops with 'Timestep too small' where a breakpoint lies a whole number of half steps from an earlier one, so such a deck is run again at 0.96 and then 0.92 times the limit, as 32 of the 1064 decks (all of them history runs) of the `make char` that built the present Liberty files were. At the coarse limit alone the DFRFF's hold with D falling at 0.463 ns on both pins read -54.7 ps at tt, where the cell stores the wrong value, and now reads -44.0 ps. Seven searches that the coarse limit had put where the cell stores the wrong value (four cells, both corners) gave the same answers with the 5 ps limit and with a 2.5 ps one, and two of them moved by one grid step of 0.98 ps with a 10 ps one (runs of the change that brought this in). The cells are specified from 3.0 to 3.6 V and from -40 to 125 C on typical, slow and fast silicon, the range of the kit's 3.3 V I/O library. Each flip-flop writes at all 27 crossings of that range, and the bank at the five of them hardest on a write (section 2). The Liberty files cover only the typical and slow corners of that library, in the table below. Its fast corner, ff at 3.6 V and -40 C, has none, so hold on fast silicon is not timed by them.

A flip-flop's delay, slew and energy tables come from two runs at each input slew. The full run at the lightest load also gives the pin capacitance and the energy of the clock and data pins, and a shorter run covers the other six loads with only the windows in which Q moves kept at full length. The full run moves D once with the clock low and once with it high, and the D pin's energy is given for each level with `when : "!CLK"` and `when : "CLK"`, as the kit's sg13g2_dfrbpq_1 gives it. Their time step is set by a truncation tolerance (reltol = 1e-6) under a limit of a tenth of the input ramp. Each constraint search first simulates its stimulus once from power-up to just before the earliest edge that differs between its trials. Every trial of the bisection then starts from the node voltages at that point (.ic), so the clock pulses and settling times before the edge under test are simulated once a search instead of once a trial, and the time step near the edge stays that of the whole run. Each trial watches Q for the whole settling time of its corner after its last edge, 3 ns at tt and 6 ns at ss. Until repair R3 it watched for half of that, and the arcs check then found the bank's low CLK pulse at tt and 0.1 ns (585.9 ps in the Liberty) still failing at 624.8 ps. After a short low pulse m2 has not reached its rail when the clock rises, the half-on p stack of the master guard gate pulls the floating mf and m1 back inside the write window, and Q returns to the old value about 2 ns after it moved. The same deck fails the same way on the bank of 38c295a. With the whole settling time (`make char` of repair R3, compared by char.libdiff with the Liberty it built before the change, f51ed20 against 35fdd05) five entries at tt move past 1 % or 2 ps, all at the 0.1 ns slew: the DFRFF's setup with D rising grows by 25.4 ps to 0.502 ns, its hold with D falling by 4.9 ps and its low pulse width by 14.7 ps, and the bank's setup with D rising by 43.0 ps to 0.204 ns and its low pulse width by 42.0 ps to 0.628 ns, now past the 624.8 ps that failed. At ss the bank's setup with D rising grows by 21.5 ps and its low pulse width by 13.7 ps. Delay, slew, energy, capacitance and leakage do not move. The first comparison of that change missed the bank's setup, because char.libdiff did not read the timing of a bus; it reads buses since repair R4. A search that is given a prior answer first halves a bracket of 2^n steps of the same grid around it, with no trial at the bracket's ends. Where some of its trials pass and some fail, the answer lies inside and is the one that the whole search would give. Where all pass or all fail, the low end and the whole search follow. A cell whose description caps an output's max_capacitance is also searched at the cap, first in 64 steps around its answer at 2.2 fF; no cell of the library states a cap. `make char` prints the CPU time of each kind of run at each corner (char/times.py), and `python -m char.libdiff OLD NEW` compares two Liberty files table by table. reports/char_speed.md gives both for the change that brought these methods in.

| Corner | Process | VDD | Temperature | Liberty |
|---|---|---|---|---|
| tt | mos_tt | 3.30 V | 25 C | lib/hvslice_typ_3p30V_25C.lib |
| ss | mos_ss | 3.00 V | 125 C | lib/hvslice_slow_3p00V_125C.lib |

The bench `liberty_entries` (char/entry_check.py) tries every setup, hold and pulse-width entry of both Liberty files on the extracted flip-flops and bank under `signoff run`, 240 a corner. Each entry is one run from power-up at the 5 ps limit, with straight ramps of the entry's slews, 2.2 fF on every bit, a first clock edge that stores the opposite value, and D moved exactly at the entry's time or the clock pulse exactly the entry's width. An entry is wrong where any bit stores the wrong value or swings back past half the supply in the 9 ns after the last clock edge, and its rows allow none. On the Liberty files of 7371630 it finds 34 wrong entries at tt and 21 at ss, the same 34 at tt with a 2.5 ps limit, and on the present ones 3 at tt and 6 at ss (runs of the change that brought it in). All nine are holds with a 0.463 or 2 ns clock slew, of the DFRFF and the bank, and the cell stores from 1 to 2 ps later, and from under 5 ps for the bank's hold with D falling at 2 ns on both pins at ss. The search's own trial passes there. The two runs differ in their history before the edge, and the DFRFF's mf, which floats above the supply after the first store, starts at 3.58 V in the bench and at 3.56 V in the search at tt. The bench's outcome did not change with its phases from 3 to 12 ns, so the cause is not traced, and the nine stay on signoff/pending.

The Verilog model of each cell (cells/CELL/CELL.v) comes from its description and the typical Liberty, with specify delays, setup, hold and widths taken from the Liberty at 0.463 ns input slew and 2.2 fF load. Each cell also has a one-page datasheet (cells/CELL/CELL.md) with a layout picture.

The key figures at 0.463 ns input slew and 2.2 fF load are given below, from `make char` at the commit that carries these Liberty files.

| Figure | tt (ns) | ss (ns) |
|---|---|---|
| slice_inv_x1 delay A to Y, rise | 0.114 | 0.133 |
| slice_inv_x1 delay A to Y, fall | 0.067 | 0.110 |
| slice_buf_x2 delay A to X, rise | 0.178 | 0.246 |
| slice_buf_x2 delay A to X, fall | 0.211 | 0.266 |
| slice_tgff_x1 clock-to-Q, rise | 0.573 | 0.827 |
| slice_tgff_x1 clock-to-Q, fall | 0.663 | 0.972 |
| slice_tgff_x1 setup | 0.073 | 0.122 |
| slice_tgff_x1 hold | 0.063 | 0.111 |
| slice_frff_x1 clock-to-Q, rise | 0.631 | 0.912 |
| slice_frff_x1 clock-to-Q, fall | 0.729 | 1.086 |
| slice_frff_x1 setup | 0.199 | 0.327 |
| slice_frff_x1 hold | 0.188 | 0.262 |
| slice_dfrff_x1 clock-to-Q, rise | 0.951 | 1.448 |
| slice_dfrff_x1 clock-to-Q, fall | 0.993 | 1.527 |
| slice_dfrff_x1 setup | 0.373 | 0.556 |
| slice_dfrff_x1 hold | -0.018 | -0.008 |
| slice_dfrff_x1 minimum CLK high width | 0.460 | 0.761 |

Setup and hold are the greater of the two data edges. The TGFF's clock-to-Q is over the library's goal of 0.40 ns, which stays on signoff/pending until the clock inverters are sized with their upset hardness. The re-sizing of step F2 costs speed. The FRFF's master forward inverter at L = 0.9 um adds 10 % to clock-to-Q and doubles its setup time. The DFRFF's slave forward inverter at the same length drives s2 into a guard gate of two fingers and the qx inverter, and Q follows two inverters later, so its clock-to-Q is 1.5 to 1.8 times the TGFF's, and its setup time is 0.37 ns at tt.

`make compare` measures D-Q delay and power at 10 % data activity of the four flip-flops at tt on the extracted netlists (reports/compare.md). D-Q delay is the least time from D to Q over a sweep of the D edge toward the clock edge. The ratios of the run at the commit that carries that report are given below beside Table I of the feedback recovery FF paper, whose ratios are the library's goals.

| Cell | D-Q (ns) | To TGFF | Paper | Power (uW) | To TGFF | Paper |
|---|---|---|---|---|---|---|
| slice_tgff_x1 | 0.735 | 1.000 | 1.00 | 36.07 | 1.000 | 1.00 |
| slice_frff_x1 | 0.967 | 1.316 | 1.06 | 37.94 | 1.052 | 1.03 |
| slice_dfrff_x1 | 1.434 | 1.950 | 1.08 | 52.46 | 1.455 | 1.02 |
| slice_ggff_x1 | 0.830 | 1.129 | 2.20 | 37.21 | 1.032 | 1.06 |

Both hardened cells are over their goals of D-Q delay, and both over their goals of power, the DFRFF by 44 points, because its guard gates, clock inverters and master forward inverter have two fingers. Each figure stays on signoff/pending. The sweep of section 6 sets these costs beside the gain in critical charge. The GGFF is a comparison and has no goal. Its D-Q delay is 1.13 times the TGFF's against the paper's 2.20, because the path from D to Q passes the same devices as the TGFF's, with the inputs of the delay pairs and guard gates as added load on m2 and s2, and the delay pairs lie only in the feedback. The paper's 2.20 was not traced to its circuit. Its area is 1.54 times the TGFF's (paper 1.47) and its power 1.03 times (paper 1.06). Against the GGFF, the table below sets each cell's ratio beside the paper's in parentheses.

| Cell | Area to GGFF | D-Q to GGFF | Power to GGFF |
|---|---|---|---|
| slice_tgff_x1 | 0.649 (0.68) | 0.886 (0.45) | 0.969 (0.94) |
| slice_frff_x1 | 0.730 (0.72) | 1.165 (0.48) | 1.020 (0.97) |
| slice_dfrff_x1 | 1.297 (0.80) | 1.727 (0.49) | 1.410 (0.96) |

## 4 Register bank

regbank8_dfrff (bank/) is the demonstrator of the library: eight slice_dfrff_x1 and one slice_buf_x2, tiled by bank/tile_bank.py from the slices' GDS and committed LEF. The buffer sits in the bottom row with fillers, and the eight bits stand above it, each row flipped against the one below so that neighbours share a rail. The buffer's output is bridged on Metal2 up the CLK track of every row. D[7:0] and CLK come in at the left edge and Q[7:0] goes out at the right edge, each on a Metal3 stub at the middle of its row. The bank is a block (LEF CLASS BLOCK, row = false in signoff/hvslice.toml), so `signoff run` checks its DRC, LVS, arcs and logic but not its abutment. Its schematic bank/regbank8_dfrff.spice instantiates the slice subcircuits by hand.

The bank's size and pins are given below, with eight slice_dfrff_x1 beside it. Pin capacitances are from `make char` at the commit that carries these Liberty files.

| Figure | regbank8_dfrff | Eight slice_dfrff_x1 |
|---|---|---|
| Size (um) | 23.04 x 49.14 | 23.04 x 5.46 each |
| Area (um2) | 1132.19 | 1006.39 |
| Area per bit (um2) | 141.52 | 125.80 |
| Transistors | 260 | 256 |
| CLK pin, tt (fF) | 5.83 | 8 x 9.37 |
| D pin, tt (fF) | 5.61 | 5.57 |
| Q max_capacitance (pF) | 0.08 | 0.08 |

The bank costs 1.125 times the area of its eight flip-flops, the buffer's row. The clock-to-Q of the bank runs through the buffer, so it is about 0.3 ns longer than the slice's, and setup moves earlier and hold later by about as much.

| Figure at 0.463 ns and 2.2 fF | tt (ns) | ss (ns) |
|---|---|---|
| clock-to-Q, rise | 1.263 | 1.932 |
| clock-to-Q, fall | 1.306 | 2.011 |
| setup | 0.068 | 0.099 |
| hold | 0.264 | 0.442 |
| minimum CLK high width | 0.486 | 0.803 |

The bank's clock-to-Q delay and slew tables come from OpenSTA. bank/tile_bank.py writes the bank's structural netlist (bank/regbank8_dfrff_struct.v) from the placement it draws, with the drawn layer, length and width of the clock bridge and of each pin stub. char/bank_model.py takes each wire's capacitance from the kit's technology LEF, and bank/model_bank.tcl has OpenSTA read the netlist and the slices' Liberty of the same `make char`, set the wire loads, propagate the clock and run write_timing_model once for each input slew and D slew. The models are merged into the 7 x 7 tables on the library's own indices, the slowest bit at each entry. They lie 1.1 to 1.7 % over the bank's ngspice tables of 6c3a27e in delay and within 1.3 % in slew (reports/bank_model.md), and a test holds every entry within 3 %. Those tables come from ngspice table runs of the extracted bank at every input slew and load, as a slice's are made, by `python -m char.bank_model reference` (bank/regbank8_dfrff_ngspice.toml), which is run by hand when the bank changes; it took 64.9 CPU-minutes, 11.3 minutes wall on 8 cores. The bridge over the bit rows is 43.32 um of Metal2, 4.03 fF, within 1 % of the 4.06 fF that the buffer was sized for. Setup, hold and pulse width stay ngspice searches of the extracted bank with all eight D pins on one source and every Q loaded, each bit judged and the slowest taken, at 2.2 fF alone since no bit's internal path runs through its Q. Setup and hold are first bracketed in 128 steps around OpenSTA's value, and the pulse width of each Q edge around the DFRFF's answer for the same edge moved by the buffer's delays. In the `make char` that built the present Liberty files OpenSTA's setup with D rising lies 1 to 15 ps short of the search at tt and 6 to 33 ps short at ss, and its hold with D rising 30 to 64 ps long at tt and 56 to 123 ps at ss, so the searches set the Liberty's values (reports/bank_model.md gives both for every entry). Pin capacitances and energies come from one full ngspice run of the bank a corner, at 0.1 ns and 0.5 fF. The clock pin's energy is carried to the other slews by the buffer's own energy into the bank's clock load, the D pin's at each clock level by the DFRFF's D pin at the same level, and each Q energy to the other loads by the DFRFF's Q energy at the slew that the buffer gives the bits. The carried tables lie within 2 % of the ngspice tables of 35fdd05 except at 0.08 pF, where the Q rising energy at fast slews reads up to 15 % higher, because those table runs ended their window before the eight loaded outputs had drawn all their charge. The bank's searches share their history runs. Every search starts from a settled state of CLK, D and the stored Q, so one history run with 0.463 ns edges serves all the searches of a state, six a corner where each of the 48 searches had its own. Each setup and hold trial then starts from that state 0.2 ns before its own first edge rather than before the earliest edge of the whole bracket. The stated pulse width is the greater of the two Q edges, so only the edge whose DFRFF answer is the greater (Q rising, at every slew and level) is searched, and the other is tried once at its answer after its own high end; it passed there in all six at each corner. The bank's decks use the KLU solver, which factored its matrix 2 to 25 % faster than Sparse 1.3 on four saved search decks with the same printed results. The first `make char` of repair R4 took 50.8 CPU-minutes for the bank at both corners on 8 cores, against 104.2 for that of repair R3 on the same machine. On a later day the same machine ran slower, and the change was judged by running the bank's characterisation of a6579fd and of the present method side by side, four workers each on the 8 cores: 64.3 CPU-minutes before and 38.1 after (0.59 times), 16.8 and 10.1 minutes wall. The `make char` of this repair then took 34.6 CPU-minutes for the bank at both corners (16.6 at tt, 18.0 at ss, 5.0 minutes wall), the history runs 1.0 of them, while the five logic cells took 28.5 against the 22.5 of the first run, so the machine ran about 1.27 times slower than on that day. In the clean-clone CI of 0dd6d3a it took 35.4 CPU-minutes (5.1 minutes wall), in that of c3fc711 40.7 (5.9 minutes wall), and in an earlier `make char` of the same day with the same bank decks 44.5, so the figure moves by a fifth between runs on this machine and Table 9's 40 is not met in every run (signoff/pending). Since each search takes its answer again at a 5 ps step limit (section 3), `make char` takes 142.2 CPU-minutes for the bank at both corners (62.3 at tt, 79.9 at ss, 22.9 minutes wall on 8 cores) and 80.4 for the logic cells and the tie, against 37.2 to 43.5 and 27.4 to 31.0 in the clean-clone CI runs of e67fbe0, a84f172 and 7371630 on the same machine, which ran six single searches beside it for part of the bank's run. Of the 48 bracketed searches a corner one missed its bracket at tt in repair R4 (the high pulse with Q rising at 2 ns, whose answer lay on the bracket's end) and none at ss. In `make char` of repair R5, 5 searches at tt and 10 at ss went on to the whole bracket, at ss eight of the nine holds with D rising, where OpenSTA's value lies 49 to 123 ps over the search, and the bank took 88.2 CPU-minutes at both corners (13.2 minutes wall), on a machine that ran the unchanged slices 1.9 times slower than in step H. The shared histories leave the guard-gate stacks' inner nodes, which charge through leakage alone, at slightly other voltages than a search's own history did, and the bank's hold moved by up to 5.9 ps (shorter, tt, D falling at 2 ns on D and 0.1 ns on CLK), setup by 1.0 ps and pulse width by 2.0 ps. The bank's hold therefore depends by a few picoseconds on how long its stacks have been idle, which no history of the characteriser settles. The bank is one Liberty cell with D and Q buses (ff_bank), and its Verilog model (bank/regbank8_dfrff.v) and datasheet (bank/regbank8_dfrff.md) come from the same generators as the slices'. `make bank-sta` reads the committed Liberty in OpenSTA at both corners and reports a clock-to-Q path and a hold path into build/bank/. The D pin's energy is given with the clock low (`when : "!CLK"`, the master following D) and with it high (`when : "CLK"`). `make bank-energy` moves D[1] alone in ngspice with the clock low and holds the sum of its rise and fall to the CLK-low entry within 1.35: it gave 304.2 fJ at tt and 248.3 fJ at ss against the Liberty's 242.9 and 198.5 fJ. The arcs check of `signoff run` takes each bank bit's rise and fall of D from the states its sample of the bank holds, with the same `when`. In the `signoff run` of repair R4 it compared the CLK-low entry on four bits at tt and seven at ss (243.5 to 244.0 fJ in ngspice against 242.9 fJ at tt, 198.7 to 199.7 fJ against 198.5 fJ at ss) and the CLK-high entry on the others (27.3 to 27.5 fJ against 23.6 fJ at tt, 22.1 fJ against 18.8 fJ at ss), and every bit passed. On slice_dfrff_x1 it compares the CLK-high entry. `make bank-energy` reads 1.25 times what the arcs check reads for the same CLK-low entry. The two decks differ in stimulus and in the window they integrate over, and the difference has not been traced.

The bench `bank_buffer` strikes the buffer's two nodes (its inner node and the clock net it drives) in the extracted bank at tt, with D opposite to Q on every bit, so that a false clock edge would load the new value. It strikes Q = 0 at CLK = 0 and Q = 1 at CLK = 1, one data value a phase, and the same run searches m1, m2, s1 and s2 of the extracted slice_dfrff_x1. The spec rows bank_buffer_over_storage_clk0 and _clk1 hold the buffer's least charge to the flip-flop's least in the same phase (at least 1). `signoff sim` of repair R5 gave the figures below.

| Phase | Buffer node, least (fC) | slice_dfrff_x1, least of m1, m2, s1, s2 (fC) | Ratio |
|---|---|---|---|
| CLK = 0, Q = 0 | 523.3 (clkb), 738.2 (inner node) | 91.2 (s1 and s2) | 5.74 |
| CLK = 1, Q = 1 | 454.2 (clkb), inner node held at 1000 | 90.0 (m1) | 5.05 |

A false clock edge from the buffer would load the new D into all eight bits, and it needs 5.0 times the charge that upsets one bit at CLK = 1. The buffer's nodes upset under 1000 fC because the master forward inverter of two fingers lets m2 write the slave through a short false pulse. The bench took 8.1 CPU-minutes alone (`signoff sim` of repair R5) on a machine that ran the characterisation 1.9 times slower than that of step H.

## 5 Routed block

hk_regs (block/) is a housekeeping configuration chain: a 32-bit shift register with a parallel read port, of eight slice_tgff_x1, eight slice_frff_x1, eight slice_dfrff_x1 and a comparison register of eight slice_ggff_x1, with slice_inv_x1 in the chain and at the serial output. The TGFF group loads only while the write enable we is high: a multiplexer of three slice_nand2 ahead of each of its registers feeds back its own Q while we is low, so the group holds its value. An eight-bit identification word (the parameter ID, 8'hA5) is readable on the output port id. Yosys maps the logic to NAND gates and inverters with ABC, and those onto slice_nand2 and slice_inv_x1 (ABC refuses a Liberty of only two gate classes), and each constant bit onto a slice_tie of its own with hilomap, eight in all, so that every port keeps a net of its own. block/flow.tcl places and routes it in OpenROAD on hvslice_site, with the Metal1 rails of the slices, Metal3 and Metal4 straps, a fixed router seed, slice_tap as the endcap at both ends of each of the 14 rows (28 in all) and slice_fill in every gap. OpenROAD's clock tree synthesis builds the clock tree from slice_buf_x2 alone after placement. block/hk_regs.sdc limits fanout to eight, the load the buffer is sized for, and CTS takes its leaf fanout from that limit, and the 32 registers hang from a tree of nine buffers. OpenSTA then times the block with propagated clocks. block/def2gds.py merges the cell GDS into build/block/hk_regs.gds, which the routed check of `signoff run` judges with the kit's DRC and LVS decks. reports/block.md gives the area, cell counts, the tree's buffers, insertion delay and skew, the slacks and the count of outputs over their max_capacitance of the last `make block`. tests/test_block_function.py simulates the mapped netlist with the slices' Verilog models in Icarus Verilog for 120 cycles: the chain shifts while we is high, the TGFF group holds while it is low and the rest shift on, and id reads 8'hA5 throughout. The same bench with we replaced by sdi in the netlist, or with one ID bit taken from a tie's LO, counts errors. The core is 114 sites by 14 rows (54.72 x 76.44 um) inside a die of 66.24 x 87.36 um, 82.3 % of it in logic cells. The run of the commit that carries that report gave the figures below.

| Corner | Insertion delay, rise (ns) | Skew, rise (ns) | Worst setup slack (ns) | Worst hold slack (ns) |
|---|---|---|---|---|
| tt | 0.519 to 0.548 | 0.029 | 14.024 | 0.216 |
| ss | 0.758 to 0.801 | 0.043 | 13.094 | 0.456 |

## 6 Upset study

The critical-charge search in seu/qcrit.py strikes a node of an extracted cell with a double-exponential current (5 ps rise, 50 ps fall) in the sense that the implant of its off drain allows. A 0 fC run settles each state (both clock phases, both stored values, D moved away from Q 0.5 ns into the phase), and every search then starts from its node voltages 0.1 ns before the strike (.ic). The strike comes 2 ns into CLK = 0 and 2.5 ns into CLK = 1. After an edge that writes a new value the DFRFF's m1 is only dynamic until sf is driven, and it then takes more time to come back to its rail: 2 ns after the edge at ss it still sat at 0.62 V, where no strike sense can be chosen. A run that stops on too small a time step is run again from a 0.1 ps first step, and if that stops too, once more with gear integration. A search runs 1000 fC, which reads as held if Q survives, and otherwise bisects from 1 to 1000 fC on a log scale in 10 steps inside one ngspice process. An upset is a wrong Q at the end of the phase. The nets with no conducting path to a rail at the strike are floating. Such a node is struck in every sense its implants allow and judged at the end of the following phase, after the edge at which it meets m1 or s1.

The bench `upset_map` runs under `signoff run` at tt and ss on the TGFF, the FRFF and the DFRFF. It strikes every storage node of Table 4 of the architecture that a cell has, and cn and cp. Its rows hold each hardened cell's least charge to the TGFF's in the phases it claims (at least 2, with stretch rows at the goal of 5), and the DFRFF's clock nodes to its storage nodes. The figures below are from the `signoff run` of repair R5 (reports/upset.md, `make upset`).

| Cell | tt, CLK = 0 (fC) | tt, CLK = 1 (fC) | ss, CLK = 0 (fC) | ss, CLK = 1 (fC) |
|---|---|---|---|---|
| slice_tgff_x1 | 36.4 (s1) | 37.9 (m1) | 29.8 (s1) | 30.8 (m1) |
| slice_frff_x1 | 40.0 (s1) | 52.8 (m1) | 32.9 (s1) | 44.9 (m1) |
| slice_dfrff_x1 | 91.2 (s1, s2) | 90.0 (m1) | 90.0 (s2) | 77.0 (m1) |
| slice_ggff_x1 | 35.2 (s1) | 41.7 (m1) | 28.8 (s1) | 35.0 (m1) |

The TGFF, FRFF and GGFF read the same figures as in the `signoff run` of step H. The GGFF claims no hardness, so its rows are printed only. It reads 0.97 times the TGFF's least charge at CLK = 0 at both corners and 1.10 (tt) and 1.14 (ss) at CLK = 1. Its weakest nodes are the latch inputs s1 and m1, which drive no guard-gate input directly. A strike there that turns s2 or m2 reaches the delayed input two inverter delays later, so the guard gate is expected to delay the loss of the old value rather than stop it; no trace of such a strike was run. The guard gates do filter their own direct input: m2 must be forced for 1.51 (tt) and 1.47 (ss) times the delay of two slice_inv_x1, and s2 for 0.97 (tt) and 1.47 (ss) times, so at tt the slave guard gate lets through a pulse slightly shorter than two inverter delays (0.125 ns against 0.128 ns). A TGFF of the GGFF's 37 sites on the sizing grid reaches 62.9 fC at CLK = 0 and 83.5 fC at CLK = 1 on its schematic, which reads lower than a drawn cell, so the GGFF's 35.2 and 41.7 fC are 0.56 and 0.50 of it (reports/hardening.md, section 5): its area buys far less charge than the same area spent on the TGFF's devices.

At minimum size (step F1) the hardened cells were no harder than the TGFF at their weakest node, 0.92 to 0.99 times its least charge. Re-sized, with its qd pair and its master forward inverter of two fingers, the DFRFF reads 2.50 (CLK = 0) and 2.37 (CLK = 1) times the TGFF at tt and 3.02 and 2.50 at ss, so its hardness rows pass. Its cn and cp hold at 1000 fC at ss. At tt cn upsets at 627.8 fC (CLK = 0, Q = 0), 708.9 fC (CLK = 1, Q = 1) and 1000 fC (CLK = 1, Q = 0), 6.9 and 7.9 times its storage nodes, because the stronger m2 writes the slave through a shorter false pulse. qx and qd hold at 1000 fC in every state. The FRFF reads 1.39 at tt and 1.46 at ss at CLK = 1, inside the 27 sites that its area limit leaves, and its row stays on signoff/pending. A traced strike of step F1 shows why m1 was weak at minimum size. At CLK = 1 the open feedback gate let the strike drag mf with m1 before m2 moved, and the DFRFF's guard gate then drove mf neither way for 430 ps, until the slave had carried the wrong value round to sf. The guard gates do filter a disturbance on their own input: the bench `guard_filter` finds that m2 must be forced for 0.27 ns (FRFF) or 0.75 ns (DFRFF) at tt to upset the cell, 2.1 and 5.9 times the delay of two slice_inv_x1, and s2 for 0.23 ns (1.8 times, `signoff run` of repair R5). The map takes about 3 CPU-minutes a corner on its own. `make search-times` times one search from the history's state and one from power-up, and the first is about half the second.

The FRFF and the DFRFF were re-sized in step F2 by a sweep of their schematics at tt (seu/sweep_sizes.py, `make sweep`), and the TGFF was swept on the same grid. Each cell has 64 points: four pairs of master and slave forward-inverter lengths, times one or two fingers for the forward inverters, the guard-gate stacks (the TGFF's feedback inverters), the feedback gates and the clock inverters. Each point is scored by its least critical charge over every node in the phases the cell claims, with the study's searches, and by clock-to-Q, setup, CLK pin capacitance and its width in sites from the strips it needs. The run of the sweep took 278 CPU-minutes, 48 minutes wall on 8 cores. The drawn point is the smallest that reaches twice the minimum TGFF's least charge, inside the FRFF's area limit. reports/hardening.md (`make hardening`) gives every point, the Pareto fronts and the choice, summarised below.

| Cell | Drawn point | Sites | Schematic least (fC) | Over minimum TGFF | Over TGFF of equal area |
|---|---|---|---|---|---|
| slice_frff_x1 | master forward L = 0.9 um | 27 | 50.4 at CLK = 1 | 1.36 | 1.03 |
| slice_dfrff_x1 | forward L = 0.9 um, guard gates and clock inverters of two fingers | 43 | 66.9 at CLK = 0, 75.5 at CLK = 1 | 2.02 | 1.06 at CLK = 0, 0.89 at CLK = 1 |

The sweep scored the DFRFF on its 30-transistor schematic, before it had the qd pair and the master forward inverter of two fingers, and has not been run again since (signoff/pending). The grid gives both forward inverters the same finger count, so it holds no point of the drawn circuit. The drawn cell is 48 sites wide. On its extracted netlist it reads 91.2 fC at CLK = 0 and 90.0 fC at CLK = 1 at tt, 1.45 and 1.06 times the 62.9 and 84.7 fC that the TGFF reaches at the same width on the schematic grid, and 2.50 and 2.37 times the minimum-size TGFF.

The sizing, not the guard gate, gives most of the gain at the weakest node: a TGFF of the DFRFF's width reaches 62.9 fC at CLK = 0 and 84.7 fC at CLK = 1 on the same grid. The FRFF cannot reach twice the TGFF inside 27 sites, so its row stays pending. The schematic reads the TGFF 9.0 % and the FRFF 4.6 % under their extracted cells, but the DFRFF's swept point 26 % under the drawn cell, which also has the qd pair and the second finger (signoff/pending).

Bulk silicon has no buried oxide, so a track can reach both drains of a guard-gate stack or two storage nodes drawn side by side. The bench `stacking` (seu/bulk.py) strikes each stack of the FRFF and the DFRFF at tt in every state in which it is off while the other stack holds the output, on its output drain, its inner node and both at once with the charge split evenly. seu/spacing.py measures the drain spacing of every pair of storage and clock nodes on the built GDS, n+ and p+ apart, and the bench `pairs` strikes every storage-node pair at or below the third-smallest spacing of its implant at once, beside each node alone. The bench `window_strike` strikes the DFRFF's m1 inside the write window after an edge that writes a new value, and the TGFF's and the FRFF's m1 at the same time after the same edge. The `signoff run` of repair R5 gave the figures below, and reports/upset.md gives every state and pair.

| Figure at tt | slice_tgff_x1 | slice_frff_x1 | slice_dfrff_x1 |
|---|---|---|---|
| Stack output drain alone, least (fC) | - | 61.3 | 131.3 |
| Stack inner node alone, least (fC) | - | 203.5 | 418.9 |
| Both drains of a stack, least over output alone | - | 1.58 | 1.00 (slave stacks at CLK = 1, held at 1000 fC alone and shared) |
| Nearest storage-node drains (um) | 0.45 | 0.45 | 0.21 (s2, sf and qx, qd) |
| Nearest pair at once, least over its weaker node alone | 1.20 | 1.08 | 1.00 (qx, qd, both held at 1000 fC) |

Every stack's two drains are 0.45 um apart. Where the output drain alone upsets, a strike shared by the two drains needs 1.49 to 1.85 times its charge, and the least charge that upsets an inner node alone is over three times the least on an output drain. In bulk the stack therefore neither helps nor hurts, and the output drain is the weak point, as it is in an inverter. The nearest pairs need 1.08 to 1.20 times their weaker node, so a shared track is no worse than a single node. The DFRFF's new pair qx and qd, 0.21 um apart, holds at 1000 fC alone and together. Inside the write window (0.8 ns after the edge at tt and 1.2 ns at ss, when s2 has turned and qd not yet) the DFRFF's m1 upsets at 35.9 fC (tt) and 30.6 fC (ss), 0.40 times its 90.0 and 77.0 fC after the window, while the TGFF's m1 needs 37.9 and 30.8 fC and the FRFF's 48.0 and 40.3 fC at the same time after the same edge. Inside its window the DFRFF is therefore 0.95 (tt) and 0.99 (ss) times as hard as the unhardened TGFF, and the write window (1.05 ns at tt and 1.62 ns at ss after each edge that loads a new value) is its weakest time. These figures are printed, not bound.

The faults check plants two guard-cut faults beside tgff_d_clk_swap, which swaps D and CLK in the TGFF's layout. That fault names the one logic item it must fail (slice_tgff_x1/tt/liberty/Q), so signoff reruns that item alone instead of the logic check of every cell. Both cut sf from the delayed input of the DFRFF master guard gate and tie that input to m2. dfrff_guard_cut_lvs does so in the layout only, and LVS must fail. dfrff_guard_cut_qcrit does so in the layout and the schematic, and the row dfrff_guard_m2_clk1 of the bench `guard_node` must fail. That row holds m2 at CLK = 1 to at least 250 fC. In the `signoff run` of repair R5 m2 reads 492.5 fC at tt and 399.5 fC at ss on the design and 117.8 and 98.2 fC with the cut, so the guard gate protects m2. Step F3 found that m1 does not move at tt under the cut (88.2 fC).

## 7 PCell sweep

The PCells are checked away from the sizes that the slices use by a sweep. sweep/batch.py places one instance of each parameter set of sweep/sweep.toml in build/gds/pcell_sweep.gds, each in a cell named after its parameters (hv_mos_stack_n_w0p30_l0p45_f1_s1), and writes each variant's netlist from its parameters into build/sweep_pcells/. Each set starts from the PCell's defaults and moves one parameter at a time. W takes the least contacted width of 0.30 um, the middle of the gate band and the whole band of the slice template (0.78 um for n and 2.72 um for p). L takes 0.45, 0.90 and 1.80 um, the longest gate that a strip of the sizing grid is drawn with, and 0.40 um for a p stack. A stack has one to four fingers and one to three gates in series. Every gate is contacted, the substrate and the NWell of a p device are tapped, and every contacted column and every gate is a port of its own.

The three PCells that place an n device under a p device (hv_inverter, hv_tgate, hv_guard_gate) leave the slices' 0.80 um between their Activ areas, which NW.c1 and NW.d1 allow only inside DigiBnd. They take a parameter digital, true by default, and refuse a gap under 0.62 um inside DigiBnd or under 1.24 um outside it, naming NW.d1. The sweep draws DigiBnd over their digital variants as the template does over a slice, adds one variant of each outside DigiBnd at 1.24 um, and draws the hv_mos_stack variants under the kit's general rules. The table below gives the variant count.

| PCell | Variants |
|---|---|
| hv_mos_stack, n | 11 |
| hv_mos_stack, p | 12 |
| hv_inverter | 13 |
| hv_tgate | 10 |
| hv_guard_gate | 13 |
| all | 59 |

`signoff run signoff/pcells.toml` runs the kit's DRC on every variant of the array and LVS on each against its netlist, and plants the fault pcell_short_gate (tests/faults/pcell_short_gate.patch), which draws every gate of hv_mos_stack 0.01 um shorter than its L. The kit's deck catches it with Gat.a3 on the n stack at L = 0.45 um. The PCells' own check still refuses an L under the minimum with ValueError. The runs of step G took 16 to 20 s wall and 0.9 CPU-minutes (user and system time) on 8 cores. Its spec check stays open with a 'tool:' row (signoff/pending), because signoff asks an analog configuration for a specification row that a DRC and LVS array does not have.

## 8 Commands

The build needs Python 3.11 and the tools of the machine image (KLayout, Magic, Netgen, ngspice, Yosys, Icarus Verilog, OpenROAD and `signoff`). Every command creates the Python environment in `.venv` from requirements.txt when it is missing.

| Command | Does |
|---|---|
| `make` | builds every GDS, LEF, extracted netlist, Liberty, Verilog model and datasheet into build/ |
| `make test` | runs pytest, then `signoff run signoff/hvslice.toml` and `signoff run signoff/pcells.toml` on what was just built, then prints signoff/pending |
| `make pcell-sweep` | places every set of sweep/sweep.toml in build/gds/pcell_sweep.gds and writes each variant's netlist into build/sweep_pcells/ |
| `make extract` | writes build/extracted/CELL.spice with `signoff extract` |
| `make char-slices` | characterises the logic cells into build/char/ and prints the CPU time of each kind of run |
| `make char` | also characterises regbank8_dfrff, writes build/lib/ and prints the CPU time of each kind of run |
| `make bank-sta` | times the bank's committed Liberty in OpenSTA at tt and ss into build/bank/ |
| `make bank-energy` | moves D[1] of the bank alone with CLK low in ngspice and sets its energy beside the Liberty's at tt and ss |
| `make compare` | measures D-Q delay and power of the flip-flops into build/compare/compare.md |
| `make qload` | reruns the DFRFF's load study into reports/dfrff_qload.md (13.0 CPU-minutes in repair R5) |
| `make block` | synthesises, places and routes hk_regs into build/block/ |
| `make views` | copies the built LEF, Liberty, Verilog, datasheets (the bank's into bank/), reports/block.md and reports/compare.md over the committed ones |
| `make reports` | writes reports/area.md and reports/transistors.md |
| `make search-times` | times one critical-charge search on the TGFF and one on the DFRFF, from the history's state and from power-up |
| `make spacing` | prints the drain spacing of every pair of storage and clock nodes of the three flip-flops, n+ and p+ apart |
| `make upset` | runs the traced strikes on m1 and writes reports/upset.md from the last `signoff run` and the search times |
| `make sweep` | scores the 64 sizing points of each flip-flop on its schematic into reports/sweep_points.csv (about an hour on 8 cores) |
| `make hardening` | writes reports/hardening.md from the sweep and the upset map of the last `signoff run` |

## 9 Sign-off

`signoff` is a required tool, installed on the machine and not part of this repository. It judges the built views against the kit's DRC and LVS decks, the abutment of the row cells, the LEF abstracts, and the Liberty and Verilog views against fresh ngspice runs. It also plants each fault of tests/faults in a copy of the project and requires a check to catch it. Its configuration is signoff/hvslice.toml, which includes the locked limits in signoff/hvslice.limits.toml. signoff/pcells.toml judges the PCell sweep (section 7).

The last line of a run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is listed in signoff/pending with its reason. That list also holds every cell, view, study and fault not built yet, and no release is cut while it holds a row.

CI runs `.ci/run`, which installs the packages it uses and then the build steps and `make test`, each printed with its time beside its budget. The specification gives CI 60 minutes, and the budgets are stated for 8 cores, the CI machines' count; on fewer cores the run says so. The clean-clone run of e67fbe0 took 36.9 minutes on 8 cores with nothing else running: 4.6 for the slices' characterisation, 6.8 for the bank's, 1.7 for the views, 1.4 for pytest, 20.6 for `signoff run signoff/hvslice.toml` and 0.2 for `signoff run signoff/pcells.toml`. The landing run of the writes over the range (6c3a27e to 3e89eac) took 73.3 minutes on the landing CI machine, past the 60, so the CI time stays on signoff/pending. Since each search takes its answer at a 5 ps step limit and `liberty_entries` tries every Liberty entry, the clean-clone run of 1da9210 took 76.7 minutes on the same 8 cores with nothing else running: 11.6 for the slices' characterisation (83.1 CPU-minutes), 22.1 for the bank's (140.9), 2.1 for the views, 2.4 for pytest and 36.0 for `signoff run signoff/hvslice.toml`. It failed only because reports/block.md had been built from the earlier Liberty files, and the hold slack moved by 1 ps.
