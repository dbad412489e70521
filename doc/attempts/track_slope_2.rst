track_slope, second attempt
===========================

Change
   R1 and R2 set again, to 8.74 and 114.7 kOhm, for a flat setting of +0.013 %/K, which puts the
   largest error without mismatch at 0.022 %/K over the three corners and settings; core PMOS
   units of 16/4 um.

Run
   ``signoff sim signoff/alec.toml reference --samples 0 --at tc=0,1,2,3`` and 30 mismatch
   samples at slow_cold in the 01 setting, on commit 2090668 (schematic).

Figure
   0.033 %/K at worst over the 30 slow_cold samples in the 01 setting, against 0.025 %/K; the
   slope spread with a sigma of 0.0034 %/K from the npn13G2 area draws in the PTAT term.

Finding
   The mismatch spread adds about 0.006 to 0.008 %/K beyond the corner means, which the
   corner spread already nearly fills (doc/design_notes.rst, same note).
