* Top-plate shorting switch
.subckt cal_switch topp topn cal vdda vss

* complement of cal
xinvert_n cal_b cal vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.6u/1.2u: switches the 5u PMOS gate with cal
xinvert_p cal_b cal vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; twice the NMOS for equal edges

* transmission gate
xpass_n topp cal topn vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 5u: 1 V between the plates falls to 10 mV in 2.6 ns at tt, for 8 fF on each plate
xpass_p topp cal_b topn vdda sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 5u: carries the upper plate, where the NMOS fades
.ends
