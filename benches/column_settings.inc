* ============================================================================
* column_settings.inc   Typical gain, threshold level, start-up times
* ============================================================================

* Typical conversion gain on the column line (cg_column_uv_per_e), from the
* gain bench at tt with the load-gate feed, the clamp level that falls with
* the supply and the extracted discriminator (signoff sim of the gain bench at
* tt, 60.208 uV/e-).
* The gain bench prints its own figure's distance from this value, and row
* gain_constant holds it within 1%.
.param cg_typical = 60.21u
.param thr_low    = 0.6
.param t_release  = 30n
.param t_first    = 37.5n
