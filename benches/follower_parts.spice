* BIAS
* The chip's bias path in kit devices: IBIAS into the NMOS reference stack, the 0.4x NMOS leg,
* and the PMOS diode that sets IBP. The power-down switches are left out.
.subckt follower_bias ibp vdd vss
Ibias vss ibias {ibias}
Rbias ibias vss 100meg
Cbias ibias vss 1p
Xref_top ibias ibias ref_mid vss sg13_lv_nmos w=20u l=1u ng=5 m=1
Xref_bot ref_mid ibias vss vss sg13_lv_nmos w=5u l=10u ng=5 m=1
Xleg_top ibp ibias leg_mid vss sg13_lv_nmos w=8u l=1u ng=2 m=1
Xleg_bot leg_mid ibias vss vss sg13_lv_nmos w=2u l=10u ng=2 m=1
Xdiode ibp ibp vdd vdd sg13_lv_pmos w=8u l=8u ng=4 m=1
.ends

* LADDER-LIKE SOURCE
* 22 rhigh units of the ladder geometry in series, about 1.2 MOhm at tt, as R0 at code 0.
.subckt follower_source top out vss
Xunit1 top n1 vss rhigh w=1e-6 l=40e-6 m=1 b=0
Xunit2 n1 n2 vss rhigh w=1e-6 l=40e-6 m=1 b=0
Xunit3 n2 n3 vss rhigh w=1e-6 l=40e-6 m=1 b=0
Xunit4 n3 n4 vss rhigh w=1e-6 l=40e-6 m=1 b=0
Xunit5 n4 n5 vss rhigh w=1e-6 l=40e-6 m=1 b=0
Xunit6 n5 n6 vss rhigh w=1e-6 l=40e-6 m=1 b=0
Xunit7 n6 n7 vss rhigh w=1e-6 l=40e-6 m=1 b=0
Xunit8 n7 n8 vss rhigh w=1e-6 l=40e-6 m=1 b=0
Xunit9 n8 n9 vss rhigh w=1e-6 l=40e-6 m=1 b=0
Xunit10 n9 n10 vss rhigh w=1e-6 l=40e-6 m=1 b=0
Xunit11 n10 n11 vss rhigh w=1e-6 l=40e-6 m=1 b=0
Xunit12 n11 n12 vss rhigh w=1e-6 l=40e-6 m=1 b=0
Xunit13 n12 n13 vss rhigh w=1e-6 l=40e-6 m=1 b=0
Xunit14 n13 n14 vss rhigh w=1e-6 l=40e-6 m=1 b=0
Xunit15 n14 n15 vss rhigh w=1e-6 l=40e-6 m=1 b=0
Xunit16 n15 n16 vss rhigh w=1e-6 l=40e-6 m=1 b=0
Xunit17 n16 n17 vss rhigh w=1e-6 l=40e-6 m=1 b=0
Xunit18 n17 n18 vss rhigh w=1e-6 l=40e-6 m=1 b=0
Xunit19 n18 n19 vss rhigh w=1e-6 l=40e-6 m=1 b=0
Xunit20 n19 n20 vss rhigh w=1e-6 l=40e-6 m=1 b=0
Xunit21 n20 n21 vss rhigh w=1e-6 l=40e-6 m=1 b=0
Xunit22 n21 out vss rhigh w=1e-6 l=40e-6 m=1 b=0
.ends

* RDIVIDER
* The refmux geometry: 20 rppd segments of 2u x 38.42u, 100 kOhm at tt.
.subckt follower_divider drv elec vss
Xseg1 drv d1 vss rppd w=2e-6 l=38.42e-6 m=1 b=0
Xseg2 d1 d2 vss rppd w=2e-6 l=38.42e-6 m=1 b=0
Xseg3 d2 d3 vss rppd w=2e-6 l=38.42e-6 m=1 b=0
Xseg4 d3 d4 vss rppd w=2e-6 l=38.42e-6 m=1 b=0
Xseg5 d4 d5 vss rppd w=2e-6 l=38.42e-6 m=1 b=0
Xseg6 d5 d6 vss rppd w=2e-6 l=38.42e-6 m=1 b=0
Xseg7 d6 d7 vss rppd w=2e-6 l=38.42e-6 m=1 b=0
Xseg8 d7 d8 vss rppd w=2e-6 l=38.42e-6 m=1 b=0
Xseg9 d8 d9 vss rppd w=2e-6 l=38.42e-6 m=1 b=0
Xseg10 d9 d10 vss rppd w=2e-6 l=38.42e-6 m=1 b=0
Xseg11 d10 d11 vss rppd w=2e-6 l=38.42e-6 m=1 b=0
Xseg12 d11 d12 vss rppd w=2e-6 l=38.42e-6 m=1 b=0
Xseg13 d12 d13 vss rppd w=2e-6 l=38.42e-6 m=1 b=0
Xseg14 d13 d14 vss rppd w=2e-6 l=38.42e-6 m=1 b=0
Xseg15 d14 d15 vss rppd w=2e-6 l=38.42e-6 m=1 b=0
Xseg16 d15 d16 vss rppd w=2e-6 l=38.42e-6 m=1 b=0
Xseg17 d16 d17 vss rppd w=2e-6 l=38.42e-6 m=1 b=0
Xseg18 d17 d18 vss rppd w=2e-6 l=38.42e-6 m=1 b=0
Xseg19 d18 d19 vss rppd w=2e-6 l=38.42e-6 m=1 b=0
Xseg20 d19 elec vss rppd w=2e-6 l=38.42e-6 m=1 b=0
.ends
