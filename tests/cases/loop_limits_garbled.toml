[[spec]
name = "loop_stability"
