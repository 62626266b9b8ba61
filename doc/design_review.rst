.. ===========================================================================
.. design_review.rst         review findings and the runs that cover them
.. ===========================================================================

==============================
zeroflip-hvslice design review
==============================

1 Findings
==========

Each finding of the design review of the architecture is listed below with
the case that fails without its fix, its severity, the fix, and the test or
run of this repository that covers it. A finding whose part is not built yet
names the step that brings it and has a row in signoff/pending. DR-15 and
DR-16 are the two cases of the second review of the architecture, DR-17 to
DR-20 those of the review of its turn-order changes, DR-21 to DR-25 those
of the upset study, the re-sizing and the characteriser's budget, DR-26
to DR-30 those of the stacking, spacing and guard-cut plans of step F3,
DR-32 and DR-33 those of the qd pair of repair R3, and DR-31, DR-34 and
DR-35 those of the bank's timing model and the CI budget of repair R4.
DR-36 to DR-38 were found in step G, by its issue and by the PCell sweep,
and DR-44 to DR-46 after step H.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A PMOS gate at the top of the old band left 0.18 um of pSD beyond
       it (pSD.i1 asks 0.40 um), and an NMOS gate at 0.36 um sat 0.18 um
       from the tap's pSD (pSD.j1), so every slice failed drc.
     - high
     - NMOS gates start at y = 0.58 um, PMOS gates lie between 2.16 and
       4.88 um, and pSD grows 0.40 um past the PMOS gates.
     - drc and abutment of slice_inv_x1, slice_tgff_x1, slice_frff_x1,
       slice_dfrff_x1 and slice_fill in ``signoff run``, the flip-flops
       with PMOS gates at 4.88 um;
       tests/test_template.py refuses a gate bottom of 0.575 um (pSD.j1)
       and a pSD growth of 0.395 um (pSD.i1).
   * - DR-2
     - A 0.16 um wire on Metal1 track 1 is 0.12 um from the rail, where
       M1.b asks 0.18 um.
     - high
     - Signal tracks are k = 2 to 11.
     - drc of every slice; tests/test_template.py refuses tracks 1 and 12,
       and tests/test_channel.py refuses a channel row too near the PMOS
       band and a row pitch that breaks M1.b beside a via pad.
   * - DR-3
     - A Metal4 strap's via stack on a shared rail puts a Metal2 pad over
       a pin that ends 0.11 um inside the cell edge.
     - high
     - Metal2 pins end 0.36 um inside the top and bottom edges.
     - tests/test_template.py refuses an inset of 0.35 um (M2.b) and
       tests/test_lef.py reads the pin ends at 0.36 and 5.10 um. The
       routed check of ``signoff run`` passes drc and lvs of hk_regs,
       whose Metal4 straps drop via stacks onto every rail.
   * - DR-4
     - hv_mos_stack drew W = 0.20 um, which leaves 0.02 um of Activ around
       a contact where Cnt.c asks 0.07 um.
     - high
     - W of 0.30 um or more where a contact sits, refused with Cnt.c.
     - tests/test_pcells.py refuses W = 0.295 um and draws 0.30 um, and
       tests/test_sweep.py refuses a sweep set at 0.295 um. The drc of
       ``signoff run signoff/pcells.toml`` passes every variant at
       W = 0.30 um (step G).
   * - DR-5
     - A bench printing "above 1000 fC" for a held node gave a figure
       with no value, so its row failed.
     - high
     - Each bench prints the least critical charge and the count of held
       nodes, and reports show held nodes as over 1000 fC.
     - upset_map prints each cell's least critical charge in each phase
       with the counts held (tgff_held_clk0 and the like), held searches
       count at 1000 fC, and reports/upset.md shows them as held.
   * - DR-6
     - One fault entry named lvs and a spec row, and ``fails`` takes one
       check, so the configuration was refused.
     - high
     - Two entries, dfrff_guard_cut_lvs and dfrff_guard_cut_qcrit.
     - The faults check since step F3, with both entries in
       signoff/hvslice.toml (tests/faults/dfrff_guard_cut_lvs.patch and
       dfrff_guard_cut_qcrit.patch).
   * - DR-7
     - A fault copy with the old build passes drc on the old GDS, and a
       full rebuild stops the characteriser on the broken cell, which is
       no catch.
     - high
     - Each fault's build remakes only the GDS its patch touches and never
       characterises.
     - tgff_d_clk_swap in signoff/hvslice.toml builds only
       build/gds/slice_tgff_x1.gds, and the faults check of ``signoff
       run`` shows it caught by logic. pcell_short_gate in
       signoff/pcells.toml remakes only build/gds/pcell_sweep.gds with
       sweep/batch.py, and the faults check of step G shows it caught by
       drc (Gat.a3 on hv_mos_stack_n_w0p74_l0p45_f1_s1).
   * - DR-8
     - Cutting the guard gate's delayed input left a floating gate, so the
       operating point was singular or the latch lost its state unstruck.
     - high
     - The patch cuts sf and ties the input to m2, and the row judges the
       master node the guard gate protects, over labelled nodes.
     - dfrff_guard_cut_lvs and dfrff_guard_cut_qcrit, step F.
   * - DR-9
     - The routed check came after the bank and the study, and without
       filler, ThickGateOx 0.12 um apart across a two-site gap breaks
       TGO.e.
     - high
     - slice_fill in step A and a first hk_regs in step C.
     - slice_fill passes drc, abutment and lef, fills every gap of
       hk_regs, and the routed check of ``signoff run`` passes on the block
       built by ``make block``. From step E1 the block is clocked through
       a tree of slice_buf_x2 that OpenROAD's clock tree synthesis builds,
       and the routed check judges it with the tree.
   * - DR-10
     - The steps ran in series to 55 minutes against 45, the upset benches
       ran twice, and a 2-core machine took three times as long.
     - high
     - Budgets in CPU-minutes counted from runs, the study run once under
       ``signoff``, and CI printing nproc and each step's time.
     - .ci/run prints nproc and the time of each step; ``make char``
       prints the CPU-minutes and wall time of each characterisation run,
       which the CI log holds beside the 20 CPU-minutes of the slices'
       budget. Three logic cells took 41 CPU-minutes in CI, listed as
       zeroflip:budget:characterisation.
   * - DR-11
     - 13,104 upset runs took about 24 minutes on 8 cores.
     - high
     - 1000 fC first, then 10 log steps in one ngspice process a search,
       started from an .ic, with other pulse lengths and stack strikes at
       tt on each cell's worst node.
     - The CI log's search-times step and the map's own map_cpu_minutes.
       seu/qcrit.py runs 1000 fC and the 10 steps of each node in one
       ngspice process, and since step F1 starts every run from the node
       voltages of the state's 0 fC run 0.1 ns before the strike. One
       search on cn from that state took 4.2 CPU-s against 9.5 from
       power-up on the TGFF at tt, with 77.0 against 76.5 fC;
       tests/test_seu_qcrit.py holds the two starts within 5 % on the
       TGFF's m1. The map of three cells took 2.9 CPU-minutes at tt and
       2.5 at ss when run alone.
   * - DR-12
     - 288 bank constraint searches of 12 steps took 51 minutes on 8 cores.
     - high
     - All eight bits in the same runs, bracketed around the DFRFF's
       values, in 8 steps.
     - ``make char`` of step E2 on regbank8_dfrff (char/run.py), and
       tests/test_char_bank.py. Each of the 96 searches a corner (48 at
       2.2 fF, 48 at the cap) drives all eight bits, and the brackets
       missed 2 of the 48 light-load searches at each corner. The bank
       took 159.5 CPU-minutes at two corners on 8 cores (21.2 minutes
       wall), against the 40 of Table 9 of the architecture, so
       zeroflip:budget:bank_characterisation stays on signoff/pending.
   * - DR-13
     - A cell broken at 0 fC read as a tiny critical charge, the filter
       search returned its bracket end, and an n stack's middle node was
       struck from VDD.
     - high
     - A 0 fC run that must hold, a bracketed filter search reported only
       where the guard gate closes the loop, and the strike sense taken
       from the struck drain's implant.
     - tests/test_seu_qcrit.py: a cell upset with no strike fails the
       search, a 1 pF node reads held at 1000 fC, a node with only a p+
       drain sitting high is refused, a lone 100 fF node needs C times
       its switching voltage within 10 %, and garbled output fails. The
       filter search came in step F1 (bench guard_filter).
   * - DR-14
     - The general NWell rules cost a Metal1 track.
     - high
     - Every slice carries DigiBnd over its outline grown by 0.42 um, so
       the digital NWell rules apply; the PCells keep the general ones.
     - tests/test_slice.py and drc of every drawn slice, the flip-flops
       with NWell 0.31 um from their NMOS band, and drc of the routed
       hk_regs.
   * - DR-15
     - With Q = 0 held and D moved to 1, a strike on the clock inverter's
       output cn makes a false clock pulse that loads the new D. The architecture
       struck only storage nodes from a state where Q equals D.
     - high
     - cn, cp and the clock buffer's nodes are struck with D opposite to
       Q in both phases, and a spec row holds the DFRFF's least
       clock-node critical charge to its least storage-node one.
     - Bench upset_map (seu/qcrit.py) on the extracted DFRFF at tt and
       ss since step F1 (dfrff_clock at tt before it), rows
       dfrff_clock_over_storage_clk0 and _clk1 (at least 1): 2.22 to
       2.36, cn and cp needing 78.1 fC or more at tt against 35.0 fC on
       m1 and 35.5 fC on s1 (reports/upset.md). The TGFF probe tgff_clock_strike shows the
       same case on the baseline. Bench bank_buffer (``python3 -m
       seu.qcrit bank``, since step E2) strikes the buffer's inner node
       and its output clkb in the extracted bank at tt, with D opposite
       to Q on every bit, rows bank_buffer_over_storage_clk0 and _clk1
       (at least 1): both nodes hold at 1000 fC at CLK = 0, and clkb
       needs 485.9 fC at CLK = 1, 11.34 and 5.51 times the DFRFF's
       88.2 fC (``signoff run`` of step E2). tests/test_seu_bank.py
       holds the bank's harness and figures.
   * - DR-16
     - qd follows Q, so a DFRFF pulse width found at light load ends
       before qd follows a heavily loaded Q, and sf returns the old value.
       Since repair R3 qd has an inverter pair of its own and no longer
       follows Q.
     - high
     - The DFRFF is searched at 2.2 fF and at Q's capped max_capacitance
       (0.04 pF at minimum size, 0.005 pF since the re-sizing of step F2),
       both data values, and the Liberty takes the greater of
       the two. Since step E2 the bank is searched the same way, every
       Q at its own cap of 0.004 pF.
     - ``make char`` (char/run.py) on slice_dfrff_x1 at tt and ss, and
       tests/test_char_cap.py. The load study reports/dfrff_qload.md
       (``python -m char.qload``) found the case milder than feared: the
       high width at ss grows from 0.533 ns at 0.5 fF to 0.572 ns at
       0.08 pF, because a slave guard gate whose inputs disagree lets sf
       float rather than drive the old value. On the re-sized cell of
       step F2 it grows at ss from 1.048 ns at 0.5 fF to 1.274 ns at
       0.04 pF (``make qload``). ``make char`` of step E2 searches the
       bank at 2.2 fF and at 0.004 pF with all eight bits moving. Repair
       R3 takes qd off Q, so the DFRFF and the bank state no cap and are
       searched at 2.2 fF alone, and Q drives 0.08 pF; ``make qload`` of
       repair R3 gives the widths and the setup time from 0.5 fF to
       0.08 pF (reports/dfrff_qload.md), all within 1 % of their
       light-load values (the high width at ss 1.045 and 1.047 ns). The characteriser keeps the capped
       search for a cell that states a cap, and tests/test_char_cap.py
       holds it on a copy of the DFRFF's description with a cap added.
   * - DR-17
     - A pulse width found at 0.3 pF is far over the light-load one, so
       the arcs check, which re-simulates at light load, fails it.
     - high
     - Q's max_capacitance is capped so that the width and setup stay
       within 1.3 times their light-load values. The cap (0.04 pF at
       minimum size, 0.005 pF since step F2) is set by the write window
       (DR-18), which is the tighter limit.
     - arcs of slice_dfrff_x1 at tt and ss in ``signoff run`` (passed).
       The characteriser stops if any setup or width at the cap is over
       1.3 times its 2.2 fF value. The ``make char`` runs of fa8a0cf and
       of repair R both give a largest ratio of 1.286, for setup with D
       rising at tt (0.1 ns on D, 0.463 ns on CLK, 13.7 to 17.6 ps) and
       at ss (0.463 and 2 ns, -13.7 to -9.8 ps). Both lie 0.2 ps inside
       the rule, a fifth of a search step. tests/test_char_cap.py holds the bound just
       past its edge. For the bank in step E2 the largest ratio at
       0.004 pF is 1.125 at tt and 1.188 at ss, both for setup with D
       rising (0.1 ns on D, 2 ns on CLK). At 0.005 pF the same search
       at ss reads 1.312 (15.6 to 20.5 ps) in one run of the
       characteriser's bank searches at that load, not kept as a make
       target, so the bank's cap is the lower one. Since repair R3 no
       cell states a cap, and the arcs check re-simulates the
       constraints found at 2.2 fF. Its first ``signoff run`` of repair
       R3 failed the bank's low CLK width at tt and 0.1 ns (585.9 ps in
       the Liberty, failing at 624.8 ps): a trial watched Q for half the
       settling time, and after a short low pulse the half-on p stack of
       the master guard gate pulls the floating mf and m1 back into the
       window, so Q returns to the old value about 2 ns after it moved.
       Each trial now watches Q for the whole settling time, and
       ``make char`` gives 627.9 ps; tests/test_char_benches.py fails a
       trial that watches for half of it.
   * - DR-18
     - After each write edge sf floats until qd follows Q, so m1 is only
       dynamic for about 2.4 ns at ss and 0.3 pF.
     - high
     - The write window is measured at the capped load with a spec row
       and printed in the datasheet; strikes at CLK = 1 come after it.
       The cap keeps it under the 2 ns at which the study strikes.
     - Bench dfrff_window (rows dfrff_write_window at the cap and
       dfrff_write_window_light at 0.5 fF, at most 2 ns). On the re-sized
       cell of step F2: 1.232 and 1.917 ns at 0.005 pF, 1.177 and
       1.825 ns at 0.5 fF, at tt and ss (``signoff run`` of ``make test``);
       at minimum size they were 1.151 and 1.688 ns at 0.04 pF.
       The datasheet of slice_dfrff_x1 prints both. The map of step F1
       strikes 2 ns into each phase, after it. Since step F3 the bench
       window_strike strikes m1 inside the window (0.9 ns after the edge
       at tt, 1.5 ns at ss, where sf is seen to float) at the capped
       load, beside the map's m1 in the same run, and
       tests/test_seu_bulk.py fails a strike at which sf is driven. m1
       upsets there at 10.3 fC at tt and 12.8 fC at ss, 0.117 and 0.153
       times the 88.2 and 83.5 fC after the window (``signoff sim`` of
       step F3): the window is the DFRFF's weakest time. Repair R3 takes
       the window off the load on Q (DR-32) and strikes the map 2.5 ns
       into CLK = 1; window_strike then gives the DFRFF's m1 11.9 fC at
       tt and 14.8 fC at ss, 0.313 and 0.479 times the TGFF's m1 struck
       at the same time after the same edge, and the FRFF's 1.328 and
       1.411 times (rows dfrff_m1_window_over_tgff and
       frff_m1_window_over_tgff, printed; ``signoff run`` of repair R3).
       Since repair R5 the window closes at 1.05 ns (tt) and 1.62 ns (ss),
       and window_strike strikes 0.8 and 1.2 ns after the edge.
   * - DR-19
     - The study grew to about 95 CPU-minutes against 60 for all signoff
       work, and CI took 68 minutes on 2 cores.
     - medium
     - Buffer nodes struck at tt with one D value a phase, every bench
       stating its minutes, one search timed first, and CI stated to need
       4 cores.
     - ``make search-times``, a step of its own in the CI log, times one
       search on the extracted TGFF and one on the DFRFF from the
       history's state and from power-up. upset_map states 10 minutes
       and guard_filter 3, and the signoff run of step F1 with both took
       172 s on 8 cores; reports/upset.md gives the map's CPU-minutes at
       each corner.
   * - DR-20
     - cn carries about 13 fF from a 0.45/1.05 um inverter, so about
       40 fC opens the master, and a stronger driver changes the CLK pin
       load that the clock tree is sized for.
     - high
     - cn and cp of the DFRFF are searched at tt in step D3, and the clock
       driver is settled before step E.
     - The rows of DR-15: the clock nodes need 77 fC or more, over twice
       the least storage node, so the clock inverters were kept at
       0.45/1.05 um, the count stays 30 and the CLK pin stays at 6.00 fF
       at tt. The weakest nodes are m1 at CLK = 1 and s1 at CLK = 0,
       which the upset study of step F1 takes up. Step F2 doubled the
       clock inverters and the CLK pin became 9.37 fF, and step E1 sized
       slice_buf_x2 for eight such pins and the Metal2 bridge.
       tests/test_buffer_load.py holds the buffer's described load to the
       typical Liberty's CLK pin, and the spec rows buf_rise_over_fall and
       buf_slew_rise_over_fall hold its edges at that load within 20 %.
   * - DR-21
     - The FRFF at CLK = 0 with D opposite to Q leaves ma joined to mf at
       about 0.4 V, off both rails, and a search that exempts only
       guard-gate outputs stops there.
     - high
     - Floating nodes are found from each state's settled operating point
       as the nets with no conducting path to a rail, and all of them
       follow the floating-node rule.
     - tests/test_seu_qcrit.py finds a guard gate's output and inner node
       floating when its inputs disagree, strikes them in every sense their
       implants allow, and fails a node off both rails that is not
       floating. upset_map found and struck ma, mb, mf, sa and sb of the
       FRFF and the DFRFF floating at 0.05 to 2.40 V (reports/upset.md,
       section 3).
   * - DR-22
     - A re-sized DFRFF whose storage nodes reach twice the TGFF's leaves
       cn and cp (77 to 79 fC at tt) at about the same charge, so the
       clock-node rows fall to about 1.
     - high
     - The clock-inverter widths are parameters of the sizing sweep, and
       each point is scored by its least charge over storage, floating
       and clock nodes together.
     - The sweep of step F2 (``make sweep``, reports/sweep_points.csv)
       scores every point over storage, floating and clock nodes, with
       the clock inverters at one or two fingers; the DFRFF was drawn with
       two. The rows dfrff_clock_over_storage_clk0 and _clk1 of upset_map
       read 11.3 to 12.0 at tt and ss on the drawn cell, whose cn and cp
       hold at 1000 fC while s2 and m1 upset at 88 fC.
   * - DR-23
     - A test that held lib/ to a committed copy would fail as soon as
       step F2 moves a clock-to-Q by more than 1 %, and 81 CPU-minutes for
       today's four cells would grow to about 110 for the core list.
     - medium
     - The accuracy of the faster characteriser is shown once, by
       char/libdiff.py comparing the Liberty files before and after the
       change, and the aim for today's four cells is 14 CPU-minutes, so
       the core list fits the 20 of Table 9 of the architecture.
     - reports/char_speed.md and the CI log of repair R. ``make char``
       on 8 cores fell from 77.4 to 21.8 CPU-minutes (10.4 to 3.0
       minutes of wall time), over the aim of 14, so the budget row
       stays on signoff/pending. Every Liberty value is within 1 % or
       2 ps of fa8a0cf's but one hold time of slice_frff_x1 at ss, which
       was wrong before (reports/char_speed.md, section 4). Step H adds
       slice_nand2 (1.3 CPU-minutes at both corners) and slice_ggff_x1
       (8.1), ``python -m char`` of the two on 8 cores.
   * - DR-24
     - The minimum-size cells read 0.92 to 0.97 against hardness rows of
       2, and the schematic probe traded one phase for the other, so no
       point may meet every row inside the FRFF's 1.15 area limit.
     - medium
     - Failing hardness rows are listed in signoff/pending from step F1
       on, and step F2 draws the best point of its grid inside the area
       limits where none meets the rows.
     - The rows frff_hardness_clk1, dfrff_hardness_clk0 and
       dfrff_hardness_clk1 of upset_map read 0.92 to 0.99 at tt and ss
       and stand on signoff/pending with their figures, so the order of
       work goes on. In step F2 the DFRFF rows pass (2.32 to 2.94), and no
       FRFF point inside 27 sites reaches 2 on the schematic, so the FRFF
       is drawn at the point with the highest least charge inside the
       limit and its row stays pending at 1.39 (tt) and 1.45 (ss);
       reports/hardening.md gives the choice.
   * - DR-25
     - m1 and s1 are held by their capacitance, the forward inverter and
       the feedback drive as in the TGFF, so a re-sized DFRFF could read
       twice the minimum TGFF while its guard gates add nothing at the
       weakest node.
     - high
     - The TGFF is swept on the same grid, and the Pareto fronts of least
       charge against area are set side by side.
     - The TGFF is swept on the same 64 points (``make sweep``), and
       reports/hardening.md (``make hardening``) sets its front beside the
       FRFF's and the DFRFF's and splits each claim into the gain of the
       sizing alone and that of the guard gates at equal area. On the
       schematics the sizing alone gives 1.33 to 2.29 times the minimum
       TGFF, and the drawn points over the best TGFF of their width read
       1.03 (FRFF), 1.06 (DFRFF, CLK = 0) and 0.89 (DFRFF, CLK = 1).
       Step H sets the GGFF, drawn at 37 sites and not swept, beside the
       same front in section 5 of reports/hardening.md, from its
       extracted cell in the ``signoff run`` of step H.
   * - DR-26
     - The DFRFF master n stack holds mf only at CLK = 1 with Q = 1, where
       mf and ma sit at 0 V and an n+ drain can only be pulled further
       toward VSS, so a strike there could never upset.
     - high
     - Each stack is struck in the states in which it is off while the
       other stack holds the output, on its output drain, its inner node
       and both, each in its own implant's sense. A strike that includes
       a held node is judged at the end of its phase and of the following
       one.
     - Bench stacking (``python3 -m seu.bulk stacks``) at tt, and
       tests/test_seu_bulk.py, which picks the off stack under a holding
       one in both senses, leaves both stacks alone when neither holds,
       and judges a shared strike at both ends. In step F3 the DFRFF's
       output drain alone upset at 130.4 to 144.3 fC in four of its six
       struck states and at 454.2 and 839.1 fC in the slave's at
       CLK = 1, its inner node alone at 402.3 fC or more, and both at
       once at 1.19 to 1.85 times the output alone (the FRFF 1.58 and
       1.72), with every pair of drains 0.45 um apart.
   * - DR-27
     - A fault reruns its row's whole bench, and upset_map also strikes
       cn and cp, which no layout labelled, so the guard-cut row would
       crash under its own fault.
     - high
     - The guard-cut row has a bench of its own that strikes only the
       named labelled master node at CLK = 1 for both stored values.
     - Bench guard_node (``python3 -m seu.qcrit node slice_dfrff_x1 m2
       1``), row dfrff_guard_m2_clk1 (at least 250 fC), and the faults
       check with dfrff_guard_cut_qcrit. m2 reads 219.2 fC at tt and
       196.8 fC at ss on the design, and 78.6 and 65.5 fC with the guard
       gate cut (``signoff sim`` on a patched copy in step F3), while m1
       stays at 88.2 fC at tt, so m2 is the node of the row. With the
       master forward inverter of two fingers (repair R5) m2 reads 492.5
       and 399.5 fC on the design and 117.8 and 98.2 fC under the fault
       (faults check of ``signoff run``), so the minimum rose from 120 fC.
   * - DR-28
     - The n+ drains of mf and ma are 0.45 um apart and both sit at 0 V
       in the only state in which both hold a value; the per-node rule
       charged mf through its p+ drain across the NWell edge and gave ma
       no sense.
     - medium
     - n+ and p+ pairs are measured apart, and a pair is struck through
       the implant of its nearest diffusions, both nodes in that sense,
       or reported as no strike.
     - seu/spacing.py and tests/test_spacing.py (an n+ and a p+ pair
       drawn at different gaps, each found under its own implant), bench
       pairs at tt and tests/test_seu_bulk.py (a pair that neither node
       can move is no strike). mf and ma of the DFRFF and the FRFF are
       reported as no strike in step F3.
   * - DR-29
     - The layout scripts labelled only the storage and inner nodes, so
       the spacing code would fail on cn and cp or leave them out.
     - medium
     - cn and cp carry Metal1 labels in every flip-flop, and the rebuilt
       check confirms that the LEF did not change.
     - The three flip-flop scripts label cn and cp since step F3;
       tests/test_channel.py holds the TGFF's labels, and the rebuilt
       check of ``signoff run`` compares each LEF with the committed one.
   * - DR-30
     - Each strip is one Activ rectangle cut by 0.45 um gates, so many
       pairs tie at 0.45 um and the pairs struck would rest on sort order.
     - medium
     - Every pair at or below the third-smallest spacing is struck, ties
       included.
     - tests/test_spacing.py picks the three least of unequal gaps in
       both orders and every one of three equal gaps. On the drawn cells
       of step F3 it picks 3 storage-node pairs a implant in the TGFF
       (0.45 um), 4 in the FRFF (0.45 um) and 6 in the DFRFF (s2 and sf
       at 0.21 um, then five at 0.45 um), against the five and seven
       that the review expected; cn and cp are measured but not struck
       together.
   * - DR-31
     - A timing model built from the slices' constraint tables gives the
       bank setup times that are too short: OpenSTA's D-rising setup at ss
       was shorter than ngspice's at every entry.
     - high
     - Only the bank's delay and slew tables come from OpenSTA's
       write_timing_model (char/bank_model.py, bank/model_bank.tcl), each
       held within 3 % of the bank's ngspice tables. Setup, hold and pulse
       width stay ngspice searches of the extracted bank, bracketed around
       OpenSTA's value, and the Liberty states what the search finds.
     - tests/test_char_bank_model.py holds every delay and slew entry
       within 3 % of the ngspice tables of the extracted bank
       (bank/regbank8_dfrff_ngspice.toml, of 6c3a27e since repair R5,
       from ``python -m char.bank_model reference``), a case just past it, one
       clock-to-Q entry against a hand sum from the slice Liberty (1.4147 ns
       against the model's 1.4142 ns), a setup entry with unequal D and CLK
       slews, and a model with a missing arc, an unparsed table, a slew not
       asked for and a netlist cell with no Liberty, each of which fails.
       In ``make char`` of repair R4 OpenSTA's setup with D rising was 4 to
       23 ps short of the search at tt and 25 to 42 ps at ss, and its hold
       with D rising 20 to 61 ps long; the tables lie 1.0 to 1.7 % over
       ngspice in delay and within 1.1 % in slew (reports/bank_model.md).
   * - DR-32
     - With qd on a pair of its own and the output inverter also on s2,
       the schematic window at ss grows from 1.415 ns to 1.52 to
       1.54 ns, about 1.94 to 2.16 ns once extracted, which meets the
       2 ns of the rows and of the study's strike.
     - high
     - Both forms were simulated on the schematic at ss before one was
       drawn: with Q from s2 the light-load window was 1.542 ns (1.674 ns
       with a two-finger output inverter), and with Q from qd 1.448 ns
       (1.446 and 1.464 ns with a two-finger qd or output inverter), so Q
       is driven from qd and every inverter of the pair and the output
       is one finger. The extracted window is held to 1.85 ns at ss at
       0.5 fF and 0.08 pF. 2 ns after a write edge at ss m1 still sat at
       0.62 V, coming back from the charge shared with the floating mf,
       so every CLK = 1 strike of the study comes 2.5 ns into the phase.
     - Bench dfrff_window under ``signoff run`` of repair R3: rows
       dfrff_write_window and dfrff_write_window_light (at most 2 ns),
       their _margin rows (at most 1.85 ns) and dfrff_write_window_load
       (the two within 5 %). ``signoff sim`` gave 1.837 and 1.839 ns at
       ss and 1.187 and 1.189 ns at tt, at 0.08 pF and 0.5 fF, a spread
       of 0.13 and 0.15 %. tests/test_window_spread.py holds the spread
       to a hand calculation, fails one just past 5 % and a garbled or
       missing log, and tests/test_seu_bulk.py holds the strike 2.5 ns
       into CLK = 1 and 2 ns into CLK = 0.
   * - DR-33
     - A bank search costs about 36 CPU-seconds at tt and 41 at ss, so
       the 24 pulse-width searches a corner alone cost 31 CPU-minutes and
       the energy and capacitance runs another 35.
     - medium
     - Repair R3 removes the capped-load searches of the DFRFF and the
       bank; repair R4 brackets the rest by OpenSTA's values and takes
       the energies from one full run a corner.
     - ``make char`` of repair R3 on 8 cores: regbank8_dfrff took
       104.2 CPU-minutes at both corners (14.0 minutes wall), against
       155.6 (20.8 minutes wall) for the bank of 38c295a characterised
       on the same machine, 0.67 times, and slice_dfrff_x1 11.1 against
       15.8. The bank's 48 searches a corner took 68.3 CPU-minutes and
       its table runs 34.0. ``make char`` of repair R4 on the same machine
       took 50.8 CPU-minutes for the bank (7.6 minutes wall): the tables
       from OpenSTA and one full run a corner took 1.1, and the searches
       48.2, each a history run, the high end and 7 halvings of 128 steps
       around OpenSTA's value, with no trial at the bracket's ends, over
       Table 9's 40. The second part of repair R4 runs one history for
       each state of CLK, D and stored Q (six a corner instead of 48),
       starts each setup and hold trial 0.2 ns before its own first edge,
       tries the lesser pulse-width edge once at the greater's answer, and
       solves the bank with KLU. The bank's characterisation of a6579fd
       and of the new method, run side by side with four workers each on
       the 8 cores, took 64.3 and 38.1 CPU-minutes; ``make char`` of the
       new method took 34.6 (logic cells 28.5) and, in an earlier run of
       the same day with the same bank decks, 44.5 (logic cells 30.7).
       The bank's stated setup moved by at most 1.0 ps, its pulse width by
       2.0 ps and its hold by up to 5.9 ps shorter (char.libdiff against
       the Liberty of a6579fd), because the stacks' inner nodes start from
       other voltages.
   * - DR-34
     - Splitting the D energy by the clock would leave the bank's CLK-low
       entry unchecked if the arcs check took only the CLK-high one and
       ``make bank-energy`` were dropped.
     - medium
     - Every flip-flop's D energy is given for CLK low and CLK high with
       ``when``, as the kit's sg13g2_dfrbpq_1 gives it. ``make
       bank-energy`` stays in CI and holds the CLK-low entry of D[1] within
       1.35 whatever signoff reports.
     - ``make bank-energy`` in CI (304.2 fJ at tt and 248.3 fJ at ss
       against 242.9 and 198.5 fJ in the Liberty, repair R4), and the arcs
       check of the ``signoff run`` of repair R4, which compared the
       CLK-low entry on four bank bits at tt and seven at ss (243.5 to
       244.0 fJ against 242.9 fJ at tt) and the CLK-high entry on the
       others, all passing, so the 'tool:' row went.
       tests/test_bit_energy.py fails a Liberty with no CLK-low entry, and
       tests/test_char_bank.py holds both entries in the bank's group.
   * - DR-35
     - The CI budget did not say how many cores it needs; about 26 of
       35 minutes on 8 cores are parallel work, about 52 minutes on 4.
     - medium
     - The budget is stated for 8 cores, which the CI machines have, and
       ``.ci/run`` prints the core count and says so on fewer.
     - The core lines of ``.ci/run`` in repair R4, and the README's
       section on sign-off.
   * - DR-36
     - The issue of step G names the case: a tie whose two nodes hold
       each other (a PMOS and an NMOS gated by each other's drain) can be
       latched into its wrong state by a particle, a lasting error. That
       circuit was neither drawn nor simulated here.
     - high
     - slice_tie drives HI from a PMOS gated by a diode-connected NMOS and
       LO from an NMOS gated by a diode-connected PMOS, so it has one
       stable state. Each output and inner node carries only the
       diffusion whose strike pushes it toward the level it holds.
     - The bench tie_strike under ``signoff run`` strikes HI, LO, x and y
       with 1000 fC at tt and ss, and its four rows hold the output back
       within 10 % of its rail 10 ns later (all under 1e-5 of the supply,
       ``signoff sim`` of step G).
   * - DR-37
     - The sweep found that hv_inverter, hv_tgate and hv_guard_gate at
       the slices' 0.80 um gap break NW.d1 under the kit's general rules,
       which need 1.24 um between the n Activ and the p Activ (NW.c1 plus
       NW.d1), so they were not legal outside a slice.
     - medium
     - The three PCells take digital (true by default) and refuse a gap
       under 0.62 um inside DigiBnd or 1.24 um outside it with NW.d1.
       The sweep draws DigiBnd over the digital variants and adds one
       variant of each at 1.24 um outside it. The slices' GDS are
       unchanged (every layer's XOR empty).
     - drc of the 59 variants in ``signoff run signoff/pcells.toml``;
       tests/test_pcells.py refuses 0.80 and 1.235 um outside DigiBnd and
       draws 1.24 um.
   * - DR-38
     - hv_tgate at Wn or Wp = 0.30 um put its gate contact's Metal1 pad
       0.135 um from the square pad of a lone contact, where M1.b asks
       0.18 um.
     - medium
     - Each gate contact of hv_tgate is lifted in 5 nm steps, at most
       200, only until its pad clears the column pads by M1.b, and the
       least gap grows with the n contact's lift.
     - drc of hv_tgate_wn0p30_wp1p00_l0p45_g0p80_d1 and
       hv_tgate_wn0p74_wp0p30_l0p45_g0p80_d1 in ``signoff run
       signoff/pcells.toml``; tests/test_pcells.py measures M1.b around
       the gate pads at Wn = 0.30, Wp = 0.30 and both, and refuses a lift
       past its step count.
   * - DR-44
     - On fast silicon at 3.3 V and 125 C the extracted DFRFF lost every
       write of 1 (64 of the bank's 144 samples wrong).
     - high
     - The master forward inverter has two fingers.
     - range_write, bank_range_write and dfrff_edge under ``signoff run``.
   * - DR-45
     - The Liberty header put the 10 % allowance on clock-to-Q, from the
       clock's 50 % point; the searches time the delay from the ramp's
       start, and the issue's re-simulation found holds up to 35 ps under
       the stated criterion.
     - low
     - The header states the criterion as applied.
     - tests/test_char_benches.py (trial start, push-out).
   * - DR-46
     - Searches at a 50 ps step limit gave 55 of 480 Liberty entries at
       which the extracted cells store the wrong value.
     - medium
     - Each answer is taken again at 5 ps; nine holds still miss by 1 to
       5 ps (signoff/pending).
     - liberty_entries under ``signoff run``; tests/test_char_benches.py.
