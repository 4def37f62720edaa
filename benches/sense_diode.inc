* ============================================================================
* sense_diode.inc   Bench model of the pixel sensing diode
* ============================================================================

* Constant 10 fF (grading coefficient 0), saturation current set for 1 pA of
* reverse leakage at 70 C through the usual Eg/XTI law: Is(27 C) = 1 pA / 323.6.
* Being a junction diode and not a current source, it puts 2qI shot noise into
* .noise.
.model sense_diode d(is=3.09e-15 n=1 cjo=10f m=0 vj=0.7 eg=1.11 xti=3 tnom=27)
