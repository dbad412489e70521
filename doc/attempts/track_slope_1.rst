track_slope, first attempt
==========================

Change
   R1 and R2 of the core set for a flat setting of -0.004 %/K; the rising settings take one
   third, two thirds and all of R2 in rhigh.

Run
   ``signoff sim signoff/alec.toml reference --samples 0 --at tc=0,1,2,3`` (core alone, schematic,
   no mismatch).

Figure
   Top-setting slope 0.138, 0.154 and 0.120 %/K at typical, slow_cold and fast_hot, so fast_hot
   missed its nominal 0.15 %/K by 0.030 %/K against the 0.025 %/K of the row.

Finding
   The whole range from all rppd to all rhigh in R2 is only 0.132 to 0.142 %/K, so the steps are
   about 0.045 %/K rather than 0.05, and the rhigh-to-rppd ratio moves every setting by up to
   0.021 %/K between the sheet corners (doc/design_notes.rst, Rising settings off their nominal
   slope at the sheet corners).
