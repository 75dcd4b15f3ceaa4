"""Real-number model of the genshade biquad and its runner."""
