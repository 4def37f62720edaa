# Load-gate feed: conductance against gain for an early hit

## 1 Design

M3 feeds the load gate from VLOAD. It is a native nfet_03v3_nvt of W 0.42 um, L 0.8 um (the longest native bin at that width) in weak inversion, with its gate on VFEED. The bias block sets VFEED from 24 copies of M3 (doc/notes/bias-feed-replica.md), so that M3 conducts 1.3 to 2.1 nS at zero V_DS at tt, ss_cold, ff_hot and the slow and hot crossing. M3 took the place of the earlier diode-connected lvt device, which carried femtoamperes.

Between resets SENSE floats, M1's current is fixed and AMP_OUT follows the load gate, so C1 keeps its charge and the feed discharges only the load gate's capacitance to fixed nodes. A hit raises the load gate by most of the output step, and the feed lets that share decay during the frame. The same time constant sets how fast the load gate reaches its operating point after the preset's release, so a faster start-up costs gain for a hit early in the frame. The row reset returns part of a load-gate error in every frame, which makes the start-up settle about twice as slowly as a hit decays.

## 2 Measurements

The start-up figures below are from `signoff sim signoff/vouscan.toml startup --corner C` and `signoff sim sweeps/crossings.toml startup --corner ss_hot` (schematic). The gain for a hit 25 ns after the clamp release comes from a scratch copy of benches/gain.sp with the hit moved 350 ns earlier (schematic, `signoff sim` at tt); the gain bench's own hit arrives 375 ns after the release.

RESULTS
