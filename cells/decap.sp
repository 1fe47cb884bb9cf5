.subckt decap vdd vcc vss
* ---- VDD DIRECT BANK
xcd1 vdd vss cap_cmim w=70u l=70u   ; 7.35 pF a unit at 1.5 fF/um^2
xcd2 vdd vss cap_cmim w=70u l=70u   ; as xcd1
xcd3 vdd vss cap_cmim w=70u l=70u   ; as xcd1
xcd4 vdd vss cap_cmim w=70u l=70u   ; as xcd1
xcd5 vdd vss cap_cmim w=70u l=70u   ; as xcd1
xcd6 vdd vss cap_cmim w=70u l=70u   ; as xcd1
xcd7 vdd vss cap_cmim w=70u l=70u   ; 7 units, 51 pF for the edges' charge, which also sets the resonance with the package

* ---- VDD DAMPED BANK
xrd1 vdd dd1 vss rsil w=2u l=4.4u b=0   ; 19.7 ohm of rsil, five in parallel for the 3.9 ohm that damps the resonance
xrd2 vdd dd2 vss rsil w=2u l=4.4u b=0   ; as xrd1
xrd3 vdd dd3 vss rsil w=2u l=4.4u b=0   ; as xrd1
xrd4 vdd dd4 vss rsil w=2u l=4.4u b=0   ; as xrd1
xrd5 vdd dd5 vss rsil w=2u l=4.4u b=0   ; as xrd1
xcd11 dd1 vss cap_cmim w=70u l=70u  ; 4 units a leg, 147 pF in all, three times the direct bank so that the damped legs hold their charge across the resonance
xcd12 dd1 vss cap_cmim w=70u l=70u  ; as xcd11
xcd13 dd1 vss cap_cmim w=70u l=70u  ; as xcd11
xcd14 dd1 vss cap_cmim w=70u l=70u  ; as xcd11
xcd21 dd2 vss cap_cmim w=70u l=70u  ; as xcd11
xcd22 dd2 vss cap_cmim w=70u l=70u  ; as xcd11
xcd23 dd2 vss cap_cmim w=70u l=70u  ; as xcd11
xcd24 dd2 vss cap_cmim w=70u l=70u  ; as xcd11
xcd31 dd3 vss cap_cmim w=70u l=70u  ; as xcd11
xcd32 dd3 vss cap_cmim w=70u l=70u  ; as xcd11
xcd33 dd3 vss cap_cmim w=70u l=70u  ; as xcd11
xcd34 dd3 vss cap_cmim w=70u l=70u  ; as xcd11
xcd41 dd4 vss cap_cmim w=70u l=70u  ; as xcd11
xcd42 dd4 vss cap_cmim w=70u l=70u  ; as xcd11
xcd43 dd4 vss cap_cmim w=70u l=70u  ; as xcd11
xcd44 dd4 vss cap_cmim w=70u l=70u  ; as xcd11
xcd51 dd5 vss cap_cmim w=70u l=70u  ; as xcd11
xcd52 dd5 vss cap_cmim w=70u l=70u  ; as xcd11
xcd53 dd5 vss cap_cmim w=70u l=70u  ; as xcd11
xcd54 dd5 vss cap_cmim w=70u l=70u  ; as xcd11

* ---- VCC BANKS
xcc1 vcc vss cap_cmim w=70u l=70u   ; as xcd1
xcc2 vcc vss cap_cmim w=70u l=70u   ; as xcd1
xcc3 vcc vss cap_cmim w=70u l=70u   ; as xcd1
xcc4 vcc vss cap_cmim w=70u l=70u   ; as xcd1
xcc5 vcc vss cap_cmim w=70u l=70u   ; as xcd1
xcc6 vcc vss cap_cmim w=70u l=70u   ; as xcd1
xcc7 vcc vss cap_cmim w=70u l=70u   ; as xcd7
xrc1 vcc dc1 vss rsil w=2u l=4.4u b=0   ; as xrd1
xrc2 vcc dc2 vss rsil w=2u l=4.4u b=0   ; as xrd1
xrc3 vcc dc3 vss rsil w=2u l=4.4u b=0   ; as xrd1
xrc4 vcc dc4 vss rsil w=2u l=4.4u b=0   ; as xrd1
xrc5 vcc dc5 vss rsil w=2u l=4.4u b=0   ; as xrd1
xcc11 dc1 vss cap_cmim w=70u l=70u  ; as xcd11
xcc12 dc1 vss cap_cmim w=70u l=70u  ; as xcd11
xcc13 dc1 vss cap_cmim w=70u l=70u  ; as xcd11
xcc14 dc1 vss cap_cmim w=70u l=70u  ; as xcd11
xcc21 dc2 vss cap_cmim w=70u l=70u  ; as xcd11
xcc22 dc2 vss cap_cmim w=70u l=70u  ; as xcd11
xcc23 dc2 vss cap_cmim w=70u l=70u  ; as xcd11
xcc24 dc2 vss cap_cmim w=70u l=70u  ; as xcd11
xcc31 dc3 vss cap_cmim w=70u l=70u  ; as xcd11
xcc32 dc3 vss cap_cmim w=70u l=70u  ; as xcd11
xcc33 dc3 vss cap_cmim w=70u l=70u  ; as xcd11
xcc34 dc3 vss cap_cmim w=70u l=70u  ; as xcd11
xcc41 dc4 vss cap_cmim w=70u l=70u  ; as xcd11
xcc42 dc4 vss cap_cmim w=70u l=70u  ; as xcd11
xcc43 dc4 vss cap_cmim w=70u l=70u  ; as xcd11
xcc44 dc4 vss cap_cmim w=70u l=70u  ; as xcd11
xcc51 dc5 vss cap_cmim w=70u l=70u  ; as xcd11
xcc52 dc5 vss cap_cmim w=70u l=70u  ; as xcd11
xcc53 dc5 vss cap_cmim w=70u l=70u  ; as xcd11
xcc54 dc5 vss cap_cmim w=70u l=70u  ; as xcd11
.ends decap
