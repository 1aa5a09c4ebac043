tsense unit sources for the rotation
* The bias and the PNP core lead the deck as they lead the block deck, so that a seeded run
* draws the same mismatch for both. The bench checks that unit 0 reads as the block deck's
* sweep does.
.include header.spice
.include cells.spice

* Supply
Vsup vsup 0 {vdd}
Rsup vsup vdd 2
Ven en_src 0 {vdd}
Ren en_src en 200

* Unit selects
* Each unit takes e1 for 2 us in turn, from unit 0.
Vsel0 sel0_src 0 pwl(0 0 2u 0 2.01u {vdd})
Vsel1 sel1_src 0 pwl(0 {vdd} 2u {vdd} 2.01u 0 4u 0 4.01u {vdd})
Vsel2 sel2_src 0 pwl(0 {vdd} 4u {vdd} 4.01u 0 6u 0 6.01u {vdd})
Vsel3 sel3_src 0 pwl(0 {vdd} 6u {vdd} 6.01u 0 8u 0 8.01u {vdd})
Vsel4 sel4_src 0 pwl(0 {vdd} 8u {vdd} 8.01u 0 10u 0 10.01u {vdd})
Vsel5 sel5_src 0 pwl(0 {vdd} 10u {vdd} 10.01u 0 12u 0 12.01u {vdd})
Vsel6 sel6_src 0 pwl(0 {vdd} 12u {vdd} 12.01u 0 14u 0 14.01u {vdd})
Vsel7 sel7_src 0 pwl(0 {vdd} 14u {vdd} 14.01u 0 16u 0 16.01u {vdd})
Vsel8 sel8_src 0 pwl(0 {vdd} 16u {vdd} 16.01u 0 18u 0)
Rsel0 sel0_src sel0 200
Rsel1 sel1_src sel1 200
Rsel2 sel2_src sel2 200
Rsel3 sel3_src sel3 200
Rsel4 sel4_src sel4 200
Rsel5 sel5_src sel5 200
Rsel6 sel6_src sel6 200
Rsel7 sel7_src sel7 200
Rsel8 sel8_src sel8 200

* Blocks
Xbias vdd 0 en vbp vbpc vbn vcm tsense_bias
Xpnp vdd 0 vbp vbpc sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 e1 e2 tsense_pnp

* Wiring and sampler load
Cw_vbp vbp 0 60f
Cw_vbpc vbpc 0 40f
Cw_vbn vbn 0 60f
Cw_vcm vcm 0 60f
Cw_e1 e1 0 70f
Cw_e2 e2 0 70f
Cs e2 0 10p

* Read the PNP voltages from 0 to 70 C
* The sweep runs here rather than in the block deck, because signoff's start-up file restarts
* every point of a dc sweep with gmin stepping, which the five blocks make ten times slower.
.control
set wr_singlescale
set wr_vecnames
let temp_step = 10
dc temp 0 70 $&temp_step
wrdata pnp.txt v(e1) v(e2)

* Step the units through e1 at both ends of the range
* A transient reads all nine in one operating point, where a dc sweep would start each
* point again with gmin stepping.
option temp=0
tran 10n 18u
wrdata units_cold.txt v(e1) v(e2)
option temp=70
tran 10n 18u
wrdata units_hot.txt v(e1) v(e2)
.endc
.end
