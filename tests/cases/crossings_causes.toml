crossing-ff-hot-low-vco = "the delay line runs out of supply"
