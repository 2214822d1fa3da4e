* ==========================================================================
* load_sink.spice  load current sink for the benches
* ==========================================================================

* Draws the current that v(setting) gives in volts. It folds back below
* about 0.1 V, so the output is never dragged below ground before the loop
* runs, and it is an ideal sink with no conductance at 1.2 V.
.subckt load_sink out setting
bsink out 0 i = v(setting) * tanh(v(out) / 0.1)
.ends load_sink
