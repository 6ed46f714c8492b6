* GAUSE on the bench: supply, references, bias source, pin source impedances and pin loads

.include ../spice/gause.spice

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vrefp vrefp_src 0 {vrefp}
Vrefn vrefn_src 0 {vrefn}
Vcm vcm_src 0 {vcm}
Rrefp vrefp_src vrefp 500
Rrefn vrefn_src vrefn 500
Rcm vcm_src vcm {rvcm}
.param rvcm=500

* BIAS CURRENT INTO THE PIN
Ibias 0 ibias {ibias}
Ribias ibias 0 100Meg
Cibias ibias 0 1p

* LOGIC PINS THROUGH 1 KOHM
Rtone tone_src tone 1k
Rclk clk_src clk 1k
Ratt3 att3_src att3 1k
Ratt2 att2_src att2 1k
Ratt1 att1_src att1 1k
Ratt0 att0_src att0 1k
Ren en_src en 1k
Rtest_en test_en_src test_en 1k
Rtest_step test_step_src test_step 1k
Rrst_n rst_n_src rst_n 1k

* PAD AND AC-COUPLED RECORDING INPUT ON ELEC, TESTER ON ATEST
Celec elec 0 11p
Ratest atest 0 10Meg
Catest atest 0 20p

Xdut vdd 0 vrefp vrefn vcm ibias tone clk att3 att2 att1 att0 en test_en test_step rst_n elec atest gause
