* running window of full scale, in volts per ampere, from the setting and the temperature
* the ends follow the setting's nominal slope from the flat window of 1.8 to 3.3 mA; the low end drops
* a further 1% a step and the high end rises 4% a step, because the ratio of the rhigh and rppd sheet
* corners moves the top setting's 27 C value by -7.6% at wcs and +12.6% at bcs against the flat one
vsetting setting 0 {tc}
bfs_low fs_window_low 0 v = 1.8e-3 * (1 + 5e-4 * v(setting) * (temper - 27)) * (1 - 0.01 * v(setting))
bfs_high fs_window_high 0 v = 3.3e-3 * (1 + 5e-4 * v(setting) * (temper - 27)) * (1 + 0.04 * v(setting))
