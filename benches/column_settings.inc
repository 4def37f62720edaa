* ============================================================================
* column_settings.inc   Typical gain, threshold level, start-up times
* ============================================================================

* Typical conversion gain on the column line (cg_column_uv_per_e) of the gain
* bench at tt, extracted discriminator. The value was typed from the run of
* commit d00de55 (60.208 uV/e-). The gain bench prints its own figure's
* distance from it, and row gain_constant holds that within 1%.
.param cg_typical = 60.21u
.param thr_low    = 0.6
.param t_release  = 30n
.param t_first    = 37.5n
