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
residue (about 0.7 mV) at every corner. As the comparator sees it, with the detector, the hold
and the comparator as transistors (cmp_kick), it is 5.45 mV at ss_hot, 5.47 mV at ss_cold,
6.04 mV at tt and 6.85 mV at ff_hot; it scales with vdd, so its least value falls at the weakest
corners. The comparator's preamplifier gave a 3 sigma offset of 4.3 mV over 8 seeds at tt, inside
the budget. The price is on the other side: the search stops up to one margin (about 0.3 dB of
det) below the peak.

How it is checked: the project's row hold_margin (signoff/bistack_lna.toml) holds the margin as
the comparator sees it (cmp_kick, at det's level for 0.2 V on d) to at least 5.2 mV at every
corner (th_step shows the hold alone over det = 0.8-1.5 V), and `make case1-run` runs the whole
circuit at ss_hot with a 5 mV offset inserted in the adverse sense in a copy of the top; the
search's loss must stay within 1 dB there. Both were run on 2026-12-25 (docs/review.md, run A and
the recorded runs): hold_margin met at every corner; with the offset at ss_hot the search chose
code 1 against a best of 2, a loss of 0.07 dB.
