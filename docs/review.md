# Design review findings

## 1 Coverage

Each finding of the design review of the architecture is listed below with the test or run that covers it in this repository. A finding whose part is not built yet names the step of the architecture (section 15) that brings it, and has a row in signoff/pending.

| Finding | Subject | Covered by | State |
|---|---|---|---|
| DR-1 | Implant bands break pSD.i1 and pSD.j1 | drc and abutment of slice_inv_x1, slice_tgff_x1 and slice_fill in `signoff run signoff/hvslice.toml`, the flip-flop with PMOS gates at the band top (4.88 um); tests/test_template.py refuses nmos.gate_bottom at 0.575 um (pSD.j1) and psd.pmos_gate_grow at 0.395 um (pSD.i1) | covered for the drawn slices |
| DR-2 | Edge Metal1 tracks break M1.b | drc of every drawn slice, slice_tgff_x1 with seven channel rows and its rail straps among them; tests/test_template.py refuses metal1.first_track = 1 and metal1.last_track = 12 (M1.b); tests/test_channel.py refuses a channel row too near the PMOS band and a row pitch that breaks M1.b beside a via pad | covered |
| DR-3 | Metal2 pins meet the block's rail vias | tests/test_template.py refuses metal2.pin_inset at 0.35 um (M2.b); tests/test_lef.py reads the pin ends at 0.36 and 5.10 um; drc and lvs of the routed block come in step C | open until step C |
| DR-4 | Narrow contacted devices break Cnt.c | tests/test_pcells.py refuses W = 0.295 um with Cnt.c and draws W = 0.30 um; the sweep's drc comes in step G | open until step G |
| DR-5 | A held node printed no number | upset benches under `signoff run`, step F | open until step F |
| DR-6 | One fault entry named two checks | two entries, dfrff_guard_cut_lvs and dfrff_guard_cut_qcrit, in the faults check, step F | open until step F |
| DR-7 | Faults without a build line | tgff_d_clk_swap in step B and pcell_short_gate in step G, each with a build line that remakes one GDS | open until step B |
| DR-8 | The guard cut left a floating gate | dfrff_guard_cut_lvs and dfrff_guard_cut_qcrit, step F | open until step F |
| DR-9 | The routed check came too late | slice_fill is drawn and passes drc, abutment and lef now; slice_buf_x2 and the first hk_regs come in step C, and hvslice:routed stays pending until then | open until step C |
| DR-10 | The CI budget did not add up | .ci/run prints nproc and the time of each step, and `make test` prints the time of pytest and of the signoff run; the characterisation budget comes in step B | partly covered |
| DR-11 | The upset study was three times its budget | run time of the upset benches in the CI log, step F | open until step F |
| DR-12 | Characterising the bank broke the budget | run time of the bank's characterisation in the CI log, step E | open until step E |
| DR-13 | The upset searches failed at their edges and in sense | tests of the search code past each edge, step F | open until step F |
| DR-14 | The general NWell rules cost a track | every slice frame draws DigiBnd over its outline grown by 0.42 um (tests/test_slice.py), and drc of every drawn slice, slice_tgff_x1 included, passes with NWell 0.31 um from the NMOS band, which only the DigiBnd rules allow | covered for the drawn slices |
