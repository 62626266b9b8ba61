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
PUSH_OUT         = 0.10

# points where pin capacitance is read, and the edge shares of a slew
CAPACITANCE_POINT = (0.1, 0.0005)
LOWER, UPPER      = 0.2, 0.8

# time for an output to settle after an edge (ns), beyond the edge itself
SETTLE = {"tt": 3.0, "ss": 6.0}
GATE_STEP = 0.002
REGISTER_STEP = 0.005
LEAKAGE_WAIT = 1.0e6

CRITERION = ("Setup, hold and minimum pulse width are each the passing end of a bisection "
             f"in {STEPS} steps: the least time at which Q settles to the right value with "
             f"clock-to-Q at most {round(PUSH_OUT * 100)} % over its value with the data far "
             "from the clock edge, and with no excursion back past half the swing. A cell "
             "whose output states a max_capacitance is searched at "
             f"{CONSTRAINT_LOAD * 1000:g} fF and at that cap, and takes the greater; every "
             "other cell is searched at "
             f"{CONSTRAINT_LOAD * 1000:g} fF.")
