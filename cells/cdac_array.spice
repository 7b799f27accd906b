* Capacitive DAC array
.subckt cdac_array top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 vss

* The unit is a 1.145 um square (1.311 um2), the smallest square on the 5 nm grid that meets the
* kit's minimum MIM area of 1.3 um2. Each weight is one square whose side s (um) solves
* 1.5 s^2 + 0.16 s = 2.14974 w (fF), so area and perimeter capacitance together give exactly w units.

* weights
xc0 top b0 cap_cmim w=18.02325u l=18.02325u mm_ok=1 ; 228 units
xc1 top b1 cap_cmim w=13.59633u l=13.59633u mm_ok=1 ; 130 units
xc2 top b2 cap_cmim w=10.24504u l=10.24504u mm_ok=1 ; 74 units
xc3 top b3 cap_cmim w=7.70524u l=7.70524u mm_ok=1 ; 42 units
xc4 top b4 cap_cmim w=5.81170u l=5.81170u mm_ok=1 ; 24 units
xc5 top b5 cap_cmim w=4.42629u l=4.42629u mm_ok=1 ; 14 units
xc6 top b6 cap_cmim w=3.33313u l=3.33313u mm_ok=1 ; 8 units
xc7 top b7 cap_cmim w=2.34155u l=2.34155u mm_ok=1 ; 4 units
xc8 top b8 cap_cmim w=1.64053u l=1.64053u mm_ok=1 ; 2 units
xc9 top b9 cap_cmim w=1.145u l=1.145u mm_ok=1 ; 1 unit

* top-plate route
cw_top top vss 20f

* bottom plates to substrate, 8 % of each weight
cw_b0 b0 vss 39.211f
cw_b1 b1 vss 22.357f
cw_b2 b2 vss 12.726f
cw_b3 b3 vss 7.223f
cw_b4 b4 vss 4.127f
cw_b5 b5 vss 2.408f
cw_b6 b6 vss 1.376f
cw_b7 b7 vss 0.688f
cw_b8 b8 vss 0.344f
cw_b9 b9 vss 0.172f

.ends cdac_array
