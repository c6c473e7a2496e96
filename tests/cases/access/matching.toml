# ---------------------------------------------------------------------------
# matching.toml  serving crossings of pins for the assignment tests
# ---------------------------------------------------------------------------

# Each case lists the crossings that serve each pin, and either the chosen
# crossings or the text of the expected failure.

[[case]]
name   = "one alternative"
pins   = { A = [[0.24, 2.31], [0.72, 2.31]], B = [[0.24, 2.31]] }
chosen = { A = [0.72, 2.31], B = [0.24, 2.31] }

[[case]]
name   = "alternative through a chain"
pins   = { A = [[0.24, 2.31], [0.72, 2.31]], B = [[0.72, 2.31], [0.72, 2.73]], C = [[0.24, 2.31]] }
chosen = { A = [0.72, 2.31], B = [0.72, 2.73], C = [0.24, 2.31] }

[[case]]
name   = "two pins free on the same two crossings"
pins   = { A = [[0.24, 2.31], [0.72, 2.31]], B = [[0.72, 2.31], [0.24, 2.31]] }
chosen = { A = [0.24, 2.31], B = [0.72, 2.31] }

[[case]]
name  = "one shared crossing"
pins  = { A = [[0.24, 2.31]], B = [[0.24, 2.31]] }
error = "pins A, B share only 1 crossing(s) (0.240 2.310)"

[[case]]
name  = "two pins crowd one crossing, a third moves aside"
pins  = { A = [[0.24, 2.31]], B = [[0.24, 2.31]], C = [[0.72, 2.31], [0.24, 2.31]] }
error = "pins A, B share only 1 crossing(s) (0.240 2.310)"

[[case]]
name  = "a pin with no crossing"
pins  = { A = [[0.24, 2.31]], B = [] }
error = "no crossing serves pin B"

[[case]]
name  = "three pins on two crossings"
pins  = { A = [[0.24, 2.31], [0.72, 2.31]], B = [[0.72, 2.31], [0.24, 2.31]], C = [[0.24, 2.31]] }
error = "pins A, B, C share only 2 crossing(s) (0.240 2.310) (0.720 2.310)"
