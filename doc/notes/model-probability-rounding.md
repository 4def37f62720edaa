# Fake-hit probability printed with a mantissa of ten

## Failure

In the CI run of commit 5ca93b8 the model bench on the copy patched with band_limit_on_sense printed fake_hit_probability = 10.0000e-1 for four of its six runs, where the probability is within a few parts in a million of one. The figure was read correctly by sign-off (the fault was caught), but a mantissa of ten is not a probability as a designer writes it.

## Cause

vouscan/model.py writes the probability from its base-10 logarithm as a mantissa and an exponent, the exponent being the floor of the logarithm. A logarithm just below an integer (here -0.000001) gives a mantissa just below ten, which the four-digit format rounded up to 10.0000.

## Fix

The mantissa is rounded first, and a mantissa that rounds to ten moves to the next decade, so the text is 1.0000e+0. tests/test_model.py checks two such logarithms, one at the top decade and one at 1e-4.
