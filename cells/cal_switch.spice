* Top-plate shorting switch
.subckt cal_switch topp topn cal vdda vss

* complement of cal
xinvert_n cal_b cal vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.6u: turns the pass PMOS on within about 50 ps
xinvert_p cal_b cal vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; 1.2u: turns the pass PMOS off as fast as cal falls

* transmission gate
xpass_n topp cal topn vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; NMOS
xpass_p topp cal_b topn vdda sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; PMOS
.ends
