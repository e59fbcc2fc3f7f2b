* Control lines, included inside a bench's .control after an operating point: prints the bias core
* current and quits with an error when it lies outside +-10% of its nominal value, so that a bias
* resting at its zero-current state never passes a bench (design review R4).
* PLACEHOLDER until pt_bias exists.
