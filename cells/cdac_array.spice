* Capacitive DAC array
.subckt cdac_array top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 vss

* Each weight is one square whose side s (um) solves 1.5 s^2 + 0.16 s = 2.1318 w (fF), so area
* and perimeter capacitance together give exactly w units of the 1.14 um square.

* weights
xc0 top b0 cap_cmim w=17.94768u l=17.94768u mm_ok=1 ; 228 units
xc1 top b1 cap_cmim w=13.53927u l=13.53927u mm_ok=1 ; 130 units
xc2 top b2 cap_cmim w=10.20199u l=10.20199u mm_ok=1 ; 74 units
xc3 top b3 cap_cmim w=7.67281u l=7.67281u mm_ok=1 ; 42 units
xc4 top b4 cap_cmim w=5.78718u l=5.78718u mm_ok=1 ; 24 units
xc5 top b5 cap_cmim w=4.40757u l=4.40757u mm_ok=1 ; 14 units
xc6 top b6 cap_cmim w=3.31897u l=3.31897u mm_ok=1 ; 8 units
xc7 top b7 cap_cmim w=2.33154u l=2.33154u mm_ok=1 ; 4 units
xc8 top b8 cap_cmim w=1.63345u l=1.63345u mm_ok=1 ; 2 units
xc9 top b9 cap_cmim w=1.14u l=1.14u mm_ok=1 ; 1 unit

* top-plate route
cw_top top vss 20f

* bottom plates to substrate, 8 % of each weight
cw_b0 b0 vss 38.884f
cw_b1 b1 vss 22.171f
cw_b2 b2 vss 12.620f
cw_b3 b3 vss 7.163f
cw_b4 b4 vss 4.093f
cw_b5 b5 vss 2.388f
cw_b6 b6 vss 1.364f
cw_b7 b7 vss 0.682f
cw_b8 b8 vss 0.341f
cw_b9 b9 vss 0.171f

.ends cdac_array
