.subckt vdga vdd vss vcm n z w x gmc_en5 gmc_en10 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 ib16 ib17 ib18 ib19 ib20 ib21 ib22 ib23

* gmA, vcm minus n into z
xa0 vdd vss vcm n z z ib0 vdd vss gm_slice
xa1 vdd vss vcm n z z ib1 vdd vss gm_slice
xa2 vdd vss vcm n z z ib2 vdd vss gm_slice
xa3 vdd vss vcm n z z ib3 vdd vss gm_slice
xa4 vdd vss vcm n z z ib4 vdd vss gm_slice
xa5 vdd vss vcm n z z ib5 vdd vss gm_slice
xa6 vdd vss vcm n z z ib6 vdd vss gm_slice
xa7 vdd vss vcm n z z ib7 vdd vss gm_slice
xa8 vdd vss vcm n z z ib8 vdd vss gm_slice

* gmB, z into w and x
xb0 vdd vss z vcm w x ib9 vdd vdd gm_slice
xb1 vdd vss z vcm w x ib10 vdd vdd gm_slice
xb2 vdd vss z vcm w x ib11 vdd vdd gm_slice
xb3 vdd vss z vcm w x ib12 vdd vdd gm_slice
xb4 vdd vss z vcm w x ib13 vdd vdd gm_slice

* gmC as 1/gmC at w
xc0 vdd vss vcm w w w ib14 vdd vss gm_slice
xc1 vdd vss vcm w w w ib15 gmc_en5 vss gm_slice
xc2 vdd vss vcm w w w ib16 gmc_en5 vss gm_slice
xc3 vdd vss vcm w w w ib17 gmc_en5 vss gm_slice
xc4 vdd vss vcm w w w ib18 gmc_en5 vss gm_slice
xc5 vdd vss vcm w w w ib19 gmc_en10 vss gm_slice
xc6 vdd vss vcm w w w ib20 gmc_en10 vss gm_slice
xc7 vdd vss vcm w w w ib21 gmc_en10 vss gm_slice
xc8 vdd vss vcm w w w ib22 gmc_en10 vss gm_slice
xc9 vdd vss vcm w w w ib23 gmc_en10 vss gm_slice

* wire load estimate
* n and w run along the whole 24-slice row, z and x along gmA and gmB only
cwn n vss 20f
cwz z vss 15f
cww w vss 20f
cwx x vss 10f
cwcm vcm vss 20f
.ends vdga
