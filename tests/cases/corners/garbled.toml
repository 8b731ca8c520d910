[[corner]
name = "tt"
