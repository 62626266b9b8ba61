# ============================================================================
# grid.py                   table indices and search settings
# ============================================================================

# delay, slew and energy tables (ns, pF); each holds the 0.463 ns, 2.2 fF point
SLEWS       = [0.05, 0.1, 0.2, 0.463, 1.0, 2.0, 3.5]
LOADS       = [0.0005, 0.0022, 0.005, 0.01, 0.02, 0.04, 0.08]

# setup, hold and pulse width (ns)
CONSTRAINT_SLEWS = [0.1, 0.463, 2.0]
CONSTRAINT_LOAD  = 0.0022
CAP_BOUND        = 1.3      # a capped output's constraints over their light-load values
STEPS            = 12
SETUP_BRACKET    = (-1.0, 3.0)
HOLD_BRACKET     = (-1.0, 3.0)
PULSE_BRACKET    = (0.0, 4.0)
PRIOR_STEPS      = 6        # steps of a capped-load search inside its bracket
PRIOR_SHIFT      = 0.01     # bracket centre over the light-load answer (ns)
BANK_STEPS       = 7        # steps of a bank's light-load search inside its bracket
STATE_SLEW       = 0.463    # slew of the edges of a bank's shared state histories (ns)
PUSH_OUT         = 0.10
FINE_STEP        = 0.005    # step limit of the trials that take a search's answer (ns)
REFINE_MOVES     = 12       # moves of a search's answer at the fine step before it gives up
FINE_RETRIES     = (0.96, 0.92)  # shares of FINE_STEP tried where ngspice finds the step too small
BACK_MARGIN      = 0.001    # share of the supply a swing back must pass half the swing by
MARGIN           = 4.0      # settling added to each phase of a search's history (ns)
WATCH            = 1.0      # share of SETTLE for which a trial watches Q after its last edge
HISTORY_LEAD     = 0.2      # history end before a search's earliest moving edge (ns)
HISTORY_SAVED    = 0.002    # span of the history's end that is written out (ns)

# points where pin capacitance is read, and the edge shares of a slew
CAPACITANCE_POINT = (0.1, 0.0005)
LOWER, UPPER      = 0.2, 0.8

# time for an output to settle after an edge (ns), beyond the edge itself
SETTLE = {"tt": 3.0, "ss": 6.0}
GATE_STEP = 0.002
TABLE_RELTOL = 1e-6
LEAD = 1.0                # unmeasured windows of a short table run, beyond the ramp
LEAKAGE_WAIT = 1.0e6
LEAKAGE_ABSTOL = 1e-16    # ngspice current tolerance of the leakage runs (A)
LEAKAGE_FLOOR = ("A leakage state whose supply current is under ngspice's current tolerance "
                 f"of {LEAKAGE_ABSTOL:g} A in the leakage run is stated at that current times "
                 "the supply, as a bound.")

CRITERION = ("Setup, hold and minimum pulse width are each the passing end of a bisection "
             f"to 1/{2 ** STEPS} of its bracket ({STEPS} steps): the least time at which Q "
             f"settles to the right value with its delay, timed from the start of the ramp "
             f"of the clock edge that moves it, at most {round(PUSH_OUT * 100)} % over its "
             "value with the data far from the clock edge or, for a pulse width, the widest "
             "pulse of the bracket, and with no excursion "
             f"back past half the swing by more than {BACK_MARGIN:.1%} of the supply, watched "
             f"for {WATCH * SETTLE['tt']:g} ns at tt and {WATCH * SETTLE['ss']:g} ns at ss after "
             "the last edge. A cell "
             "whose output states a max_capacitance is searched at "
             f"{CONSTRAINT_LOAD * 1000:g} fF and at that cap, and takes the greater; every "
             f"other cell is searched at {CONSTRAINT_LOAD * 1000:g} fF. A search at the cap "
             f"first bisects {2 ** PRIOR_STEPS} steps of the same grid around the answer at "
             f"{CONSTRAINT_LOAD * 1000:g} fF, and the whole bracket where every step of that "
             "part passed or every one failed. A register bank's search at "
             f"{CONSTRAINT_LOAD * 1000:g} fF first bisects {2 ** BANK_STEPS} steps of the same "
             "grid around OpenSTA's value for the bank (setup and hold) or its slice's answer "
             "for the same Q edge moved by the delays of the bank's clock buffer (pulse width), "
             "and the whole bracket where every step of that part passed or every one failed; "
             "every bit of "
             "the bank moves in each run, and each must pass. A bank's searches start from one "
             "history run for each state of clock, data and stored Q that they start in, with "
             f"edges at {STATE_SLEW:g} ns, and each setup or hold trial starts from that state "
             f"{HISTORY_LEAD:g} ns before its own first edge. Of the two Q edges of a bank's "
             "pulse width, the one whose bracket centre is the greater is searched, and the other is tried once at "
             "its answer after its own high end and searched only where it fails there; the "
             "width stated is the greater of the two.")

BANK_TABLES = ("A register bank's clock-to-Q delay and slew tables are OpenSTA's "
               "write_timing_model of its structural netlist on its slices' tables, one model "
               "for each input slew. Its pin capacitances and energies come from one ngspice run "
               f"of the extracted bank at {CAPACITANCE_POINT[0]:g} ns and "
               f"{CAPACITANCE_POINT[1] * 1000:g} fF, carried to the other slews by the clock "
               "buffer's energy into the bank's clock load and by the slice's D pin energy, and "
               "to the other loads by the slice's Q energy at the slew that the buffer gives "
               "the bits.")
