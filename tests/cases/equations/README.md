# ngspice decks for the kit and equation tests

These decks produced the reference figures that `tests/test_kit.py` and `tests/test_equations.py` quote. Each deck is run with `ngspice -b <deck>` (ngspice 45) in its own folder, with the kit's `.spiceinit` beside it and `PDK=ihp-sg13g2` and `PDK_ROOT` set in the environment.

| Deck | Corner and temperature | Output |
|---|---|---|
| `rppd_cmim_typ_27c.sp` | res_typ, cap_typ, 27 °C | the resistance of rppd at 4 × 2.05 µm and 2 × 1.27 µm, and the capacitance of an 8.7 × 8.7 µm cap_cmim, printed in the log |
| `rppd_wcs_cmim_bcs_85c.sp` | res_wcs, cap_bcs, 85 °C | the same three figures |
| `npn13g2_vbe_typ_27c.sp` | hbt_typ, 27 °C | `vbe_sweep.data`, the collector currents of npn13G2 at Nx = 1 and Nx = 2 with VCE = 1 V, swept in VBE |
| `npn13g2_vbe_wcs_0c.sp` | hbt_wcs, 0 °C | the same sweep |
| `npn13g2_vbe_bcs_85c.sp` | hbt_bcs, 85 °C | the same sweep |
| `npn13g2_follower_zin_typ_27c.sp` | mos_tt, res_typ, cap_typ, hbt_typ, 27 °C | the operating point and the base admittance at 10.206 GHz of an Nx = 8 follower into the output network of a sized point, printed in the log |

The VBE figures are read from the sweep where the collector current is 1 mA (Nx = 1) or 2 mA (Nx = 2), by linear interpolation between the 0.1 mV steps.
