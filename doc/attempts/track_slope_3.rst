track_slope, third attempt
==========================

Change
   The same R1 and R2 with the core's PMOS units enlarged to 32/8 um and then 48/12 um, the npn13G2
   arrays at sixteen and sixty-four units and the NMOS pair at 640/2 um and then 320/2 um, which
   lower the mismatch part of the spread.

Runs
   Clean-clone ``.ci/run`` of commit 33ebfdc (32/8 um units), of commit 313ed00 (48/12 um units,
   640/2 um pair) and of commits 7a5c6ad and a4078bd (48/12 um units, 320/2 um pair), 30 samples
   in each of the settings 01, 10 and 11 at the three corners, 270 in all.

Figure
   0.0286 %/K with 8 of 270 outside, 0.0277 %/K with 7 outside, and 0.0281 %/K with 7 outside in
   both of the last two runs (slow_cold, 01 setting), against 0.025 %/K.

Finding
   Without mismatch the corner means of each setting spread by 0.029 to 0.038 %/K (commit 6c3a2bf),
   and the signed errors of the 270 samples of commit 33ebfdc spanned 0.053 %/K against the
   0.050 %/K window. The steps are fixed near 0.045 %/K by the two sheet temperature coefficients
   and the thirds of R2, so no trim of R1 and R2 places all three settings inside; the best leaves
   0.0267 %/K (doc/design_notes.rst, Rising settings out of reach of the half-step tolerance).
