Second review of the plan: cases
================================

Cases found by reading the plan and the specification (VETIQ specification;
VETIQ architecture), each checked here by the shortest simulation that shows it.
Each case that held for the plan is stated briefly, with what the project changed
and the row of the project's configuration that keeps it.

Case 1: the function row's EVM scored the balun's settling
-----------------------------------------------------------

*Held.* The output network (balun, tuned primary and the comb) remembers a symbol
for several carrier cycles. Scoring each carrier cycle of the burst against the
codes alone then reads the network's settling as modulator error, and dropping
the first cycle after each load hides exactly the cycle where a late sign or word
load shows.

Shown by bench ``scoring`` (an ideal modulator of ideal 25 % pulses and ideal unit
currents behind the real comb, the balun and 50 ohms, with the top bench's codes;
ngspice, tt): scored cycle by cycle against the codes with the first cycle left
out, the ideal modulator reads -20.3 dB, worse than the -26 dB limit.

Fix (measurement, meas/post.py and meas/evm.py): every carrier cycle of the burst,
the first after each load included, is scored against the ideal codes passed
through the output network's linear response. The response, a short complex FIR
with an image term (9 taps, two of them ahead), is fitted once a run from a
separate section of six single-frame steps before the burst. The same ideal
modulator then reads -56.8 dB. No limit moved.

Row: ``scoring_floor`` (scoring.evm_db at most -40 dB at every corner) keeps the
scoring honest; the function rows use the same code.
