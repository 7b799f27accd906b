* Top-plate shorting switch
.subckt cal_switch topp topn cal vdda vss

* complement of cal
xinvert_n cal_b cal vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.6u: switches the 5u PMOS gate with cal
xinvert_p cal_b cal vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; twice the NMOS for equal edges

* transmission gate
* At ss_cold both devices sit near threshold once the plates meet at mid-rail, the NMOS with 0.48 V
* of gate drive against a threshold raised by its 0.6 V source-to-bulk bias. About 170 mV of a 1 V
* difference is left when the 3.87 ns reset phase ends, which the clock gate gives in full. Keep
* the 5u width anyway, for two reasons. A switch wide enough to close that gap would break the top
* plate's parasitic budget, and a gate driven past the rails would break the terminal limit. And the
* rest is harmless. The track window that follows lasts 6.9 ns at ss_cold, over fifty times the
* sampling network's 128 ps lag, so nothing of the old sample reaches the new one. The boosted gate
* also rises onto a plate that is at most 86 mV further from mid-rail, and the sampler bench measures
* the gate at most 0.80 V from its plate at turn-on at ss_cold, 0.74 of vdda.
xpass_n topp cal topn vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 5u: equalises 1 V on the 1.2 pF plates to under 1 mV within the reset phase at tt
xpass_p topp cal_b topn vdda sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 5u: carries the upper plate, where the NMOS fades
.ends
