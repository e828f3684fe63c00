* tt ptat_segments=1.0
.param vdd=1.8
.param ptat_segments=1.0
