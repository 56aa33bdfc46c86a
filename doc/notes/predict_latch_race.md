# Predict latches left set by a late PREDICT

The first predict latch was set by PREDICT and TRIP together and cleared by RST. While RST is high every line is empty, so every TRIP is high, and PREDICT was still high from the last search until timing_gen pulled it down in answer to RST. Every latch was therefore set during RST and was cleared only if PREDICT fell before RST did. At ss_cold and 0 C PREDICT reached 10% of VDD 42 ps after RST fell, and with 60 fF more on PREDICT the slice bench decided 46 of 64. A line that was wrongly cut stayed cut in every later search.

We made two changes.

- The predict latch is cleared by PREDICT itself. Set needs PREDICT high and clear needs it low, so the two never meet, and once PREDICT is low the latch is clear whatever RST does. A late PREDICT can now only hold a line's source off for a moment at the start of precharge.
- timing_gen clears PREDICT from the reset pulse (pn), one stage ahead of RST, and no longer from RST inverted. PRE follows the same pulse through two stages, which starts precharge two stages sooner.

The slice bench prints `predict_clear_ps`, the time from PREDICT below 10% of VDD to RST falling, and the project row `predict_clear` holds it at 100 ps or more at every corner.
