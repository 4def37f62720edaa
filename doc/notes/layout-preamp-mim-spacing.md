# Preamplifier layout: metal3 beside the MIM capacitors

## 1 Failure

The first drawn preamplifier passed LVS (40 devices and 13 ports) but failed DRC on the metal3 around its capacitors: KLayout reported 24 errors of capm.2b_a (1.2 um between a bottom plate and other metal3) and 14 of m3.3cd, and Magic 229 of met3.3d and 122 of capm.11 (1.34 um between the MIM layer and unrelated metal3). The command was `signoff run signoff/discriminator.toml --only drc,lvs -v`.

## 2 Cause

The script ran the plate risers of each capacitor pair 0.38 um outside the pair below it, as for ordinary metal3, and stopped each top-plate riser 0.35 um short of its own capacitor's bottom plate, where its via3 and metal4 stub begin. The capacitor pairs also stood 1.0 um apart at the axis. A bottom plate wider than 3 um needs the larger spacings of capm.2b and capm.11 towards every metal3 of another net, including the risers that only pass by.

## 3 Fix

Risers now pass 1.45 um outside the pair before them, top-plate risers stop 1.25 um short of their own capacitor, the gap between the two capacitors of the first pair is 1.4 um, and the capacitors stand 2 um apart. The next build passed DRC with no error in either deck.
