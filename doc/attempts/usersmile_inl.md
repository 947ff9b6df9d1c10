# Attempts on the USER-SMILE row

The row usersmile_inl holds the largest difference between the estimator's
INL and the dense-ramp histogram INL of the same model converter within
0.3 LSB, with 0.3 LSB rms added noise and alpha varying by 0.05 LSB peak to
peak, on the specification's stimulus of two ramps bowed by 27x^2(x-1) LSB at
four hits a code. The shift bench prints it at every corner from the model
converter that its own block runs set up (capacitances of the extracted
array, the kit's unit mismatch at the run's seed, comparator offset and
noise, sampler and driver errors), and prints the same figure at 32 hits a
code beside it.

The row reads the conversion form of the estimator from attempt 4 on; the
shift bench prints the pair form's figure beside it as
usersmile_pairs_lsb, which gates nothing. The following table gives the
attempts, each with the run that made its figures.

| Attempt | Change | 4 hits a code | 32 hits a code | Run |
|---|---|---|---|---|
| 1 | Estimator and model as first built; comparator decision noise 0.24 LSB rms (preamplifier .noise integrated over the band) | 0.345 LSB at tt | 0.227 LSB at tt | `signoff sim signoff/ntcsar.toml shift --corner tt`, commit fa76b14 |
| 2 | Preamplifier band-limited by 25 fF across its outputs, decision noise 0.085 to 0.112 LSB rms, within the architecture's budget of 0.1 | 0.312, 0.297 and 0.311 LSB at tt, ss_cold and ff_hot | 0.244, 0.240 and 0.229 LSB | clean-clone CI run of commit c3dc5bb |
| 3 | Comparator without noise in the model (decision noise 0), which bounds what any comparator change can give; tt parameters of attempt 2, seeds 1 to 8 | 0.164 to 0.320 LSB, 3 of 8 seeds above 0.3 | | model_params.measure and usersmile_worst on the tt shift run folder of attempt 2 |
| 4 | Estimator from every conversion (conversion form): one equation a conversion with the stimulus as a cubic B-spline in time, knots 64 codes of travel apart, solved with the pinned segment errors and alpha | 0.241 LSB at tt (pair form on the same record 0.350) | 0.177 LSB at tt | `signoff sim signoff/ntcsar.toml shift --corner tt`, commit 309f39f |

Attempts 1 to 3 left the row out of reach at four hits a code in the pair
form, as the plan's review found (design-review finding D6). With the alpha step of 0.05 LSB, the estimator's
error at 32 hits a code is still 0.23 to 0.24 LSB, because a single alpha
cannot follow the step and the difference accumulates over the chain of
shifts that links the segments. At four hits a code the 0.3 LSB rms added
noise adds about 0.11 LSB rms at the worst code, and the sum lies near 0.3
LSB, so a fixed seed passes or fails by chance. The model's record over 500
seeds (doc/usersmile-distribution.md, make usersmile-distribution) puts the
median of the worse alpha shape at 0.305 LSB. The plate drivers changed
after attempt 2 (doc/attempts/device_stress.md, attempt 5), which moved the
model's sampler and driver terms, and the clean-clone CI run of commit
8e6a62c reads 0.331, 0.325 and 0.326 LSB at tt, ss_cold and ff_hot, and
0.248, 0.237 and 0.224 LSB at 32 hits a code, where the row usersmile_32
holds it. The stress repairs of attempt 6 on the stress rows (the switch
gates, the plate drivers and the first tracking) moved the model's
parameters again by under 0.02 LSB (sampler bow 0.378 to 0.366 LSB peak to
peak at tt, offset and driver residue in the fourth digit), and the
clean-clone CI run of commit f3f598a reads 0.350, 0.305 and 0.326 LSB at tt,
ss_cold and ff_hot, and 0.240, 0.239 and 0.228 LSB at 32 hits a code. With
the codes quantised, a change that small redraws which codes the fixed noise
seed flips, so the single record moves within the spread of the 500-seed
record (p90 0.422 LSB). These are not attempts on this row. The row stays
listed in signoff/pending with these figures; the best figure so far is
0.297 LSB at ss_cold (attempt 2).

Attempt 4 changed the estimator, not the comparator. The pair form sees each
pair once, through its difference, with twice a conversion's noise, and sees
the ISB and LSB patterns only through differences 61 codes apart. The
conversion form gives every conversion its own equation, and the segment
pattern below the knot spacing is seen in every one. The model's noise
figure at the worst code fell from 0.330 to 0.222 LSB at 3 sigma, and the
500-seed record on the same conditions (doc/usersmile-distribution.md, make
usersmile-distribution on commit fec2bed) puts the median of the worse alpha
shape at 0.200 LSB against 0.305 LSB for the pair form, with 6.2 % of the
records above 0.3 LSB against 53.4 %. What remains is mostly the alpha step
of 0.05 LSB, which neither form can tell from the INL: at 32 hits a code,
where noise is small, the conversion form still reads a median of 0.162
LSB. The knot spacing of 64 codes was set before the row was first read,
from the plan and a trial sweep of 24 seeds in the model (16 to 256 codes,
the RC charge and the sinusoidal drift on the alternating record, 4 and 64
hits a code), which was not kept. The recorded sweep of 100 seeds (make
usersmile-knots, doc/usersmile-knots.md), started on the same commit and
finished after that first reading, finds its least at 64 codes too.

The clean-clone CI run of commit 6c08e51 reads the row, on the conversion
form, at 0.208, 0.137 and 0.240 LSB at tt, ss_cold and ff_hot (model), so
the row is met and has left the pending list. The pair form, printed beside
it, read 0.409, 0.225 and 0.332 LSB in the same runs. Between attempt 4 and
that run the model's front-end deck changed (doc/failures/front-deck-level-jump.md):
in the CI run of commit c33dfa0 its sampler bow at ss_cold came out at 119
LSB, an error of the deck's timeline, and the shift bench stopped there; the
bow now reads 0.013 to 0.028 LSB. That change moved the model's parameters,
not the estimator, and is not counted as an attempt.
