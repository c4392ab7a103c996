* apura_ladder: comparator threshold ladder
.subckt apura_ladder vrefp vrefm t65 t70 t75 vss
* eight equal rsil segments, 50 mV each
* 2 kohm per segment keeps the reference load at 25 uA
xr1 vrefm n55 vss rsil w=1u l=270u
xr2 n55 n60 vss rsil w=1u l=270u
xr3 n60 t65 vss rsil w=1u l=270u
xr4 t65 t70 vss rsil w=1u l=270u
xr5 t70 t75 vss rsil w=1u l=270u
xr6 t75 n80 vss rsil w=1u l=270u
xr7 n80 n85 vss rsil w=1u l=270u
xr8 n85 vrefp vss rsil w=1u l=270u
.ends apura_ladder
