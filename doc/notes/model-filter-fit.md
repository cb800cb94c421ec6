# model: the filter fit gave a negative C1 at ss_hot

Seen: at ss_hot the `model` bench stopped in its fit with R = 1.5 nΩ, C1 = −0.66 µF and
C2 = 0.66 µF, from an admittance that looked like the one at tt.

Cause: the least-squares fit of Y = jω·C2 + jω·C1/(1 + jω·R·C1) was linear in R·C1, C1 + C2 and
R·C1·C2, whose columns differ by eighteen orders of magnitude between 10 kHz and 200 MHz. The
solver's singular value cut-off dropped the smallest direction, which carries R.

Fix: each column is scaled to unit norm before the solve and scaled back after it. A parallel
leakage conductance was added to the fit and to the model, so that a leaking hold switch at 125 °C
would show as its own term. The fit then gives R = 6.70 kΩ, C1 = 60.4 pF, C2 = 5.98 pF and a leakage
of 0.56 nS at ss_hot. `tests/test_model_filter.py` recovers the values of a known network, with and
without leakage.
