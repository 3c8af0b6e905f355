.model dtest d ; junction diode
+ is=1e-14   n=1.0   ; ideality
