* ---------------------------------------------------------------------------
* typical.spice
* Model cards of the typical section
* ---------------------------------------------------------------------------
.model dtest d ; junction diode
+ is=1e-14   n=1.0   ; ideality
