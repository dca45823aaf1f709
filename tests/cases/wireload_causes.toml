upper = "the delay line's own wire load"
