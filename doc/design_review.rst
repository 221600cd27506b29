Design review cases that held for the plan
==========================================

Cases from reviews of the plan (architecture.md) that were found to hold: what went wrong in the
plan, in this project's words, what the design does about it, and the run that shows it. The
findings of the first review (O1-O5, L1-L5, B1-B2, C1-C5) are in docs/review.md.

Second review, case 1: the hold's margin had no lower bound
-----------------------------------------------------------

The plan bounds the hold's designed margin only from above: margin, comparator offset, pedestal,
droop, ripple and kickback must together stay under det's change for 0.5 dB at the weakest
corner. Nothing makes the margin larger than the comparator's offset. On a die whose offset
favours det by more than the margin, a code slightly below the held level still wins; held then
re-tracks to that lower level, the next code wins the same way, and the search walks down to
code 15. At ss_hot, where the kit's high MIM puts the best code near 1, that loses well over
the 1 dB limit, while the mismatch runs at tt, where code 15 costs little, pass.

What the design does: the track-and-hold's margin (circuits/trackhold.spice, a pair of
equal-perimeter MIMs driven in antiphase from trk's complement) is sized to exceed the
comparator's 3 sigma offset budget of 4.5 mV plus the pedestal spread, droop, ripple and kickback
residue (about 0.7 mV) at every corner: 5.44-5.51 mV at ss_hot, 6.1 mV at tt, 6.7-7.0 mV at
ff_hot (th_step). It scales with vdd, so its least value falls at the weakest corner. The
comparator's preamplifier keeps its measured 3 sigma offset under the 4.5 mV budget.

How it is checked: the project's row hold_margin (signoff/bistack_lna.toml) holds the least
margin over det's range to at least 5.2 mV at every corner, and `make case1-run` runs the whole
circuit at ss_hot with a 5 mV offset inserted in the adverse sense in a copy of the top; the
cal_loss row must still be met there. The result of that run is recorded in docs/review.md.
