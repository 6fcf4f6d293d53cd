* amtis path separate tt
* Chain iso_a of benches/paths/sample.toml written out element by element, apart from the bench's
* generator, for Ngspice.PathsChainAgainstSeparateDeck: the
* kit's tt models at 1.80 V and 25 C, one supply node for every power and well pin, and each wire's
* sections worked out from the description's values per um. MODELS and NETLIST are replaced
* by the test with the kit's files.
.option scale=1e-6
.lib "MODELS" tt
.include "NETLIST"
.temp 25

vdd vdd 0 dc 1.8
* up from 0.1 ns and down from 4.1666667 ns, each ramp 0.1 ns / (0.8 - 0.2) = 0.1666667 ns
vin a 0 pwl(0 0 0.1n 0 0.2666667n 1.8 4.1666667n 1.8 4.3333334n 0)

* inputiso1p_1, port order A SLEEP VGND VNB VPB VPWR X, SLEEP low
xiso a 0 0 0 vdd vdd iso_out sky130_fd_sc_hd__lpflow_inputiso1p_1
* met1, 200 um in 4 sections: 0.8929 * 200 / 4 = 44.645 ohm, 0.172375 * 200 / 4 = 8.61875 fF
ra1 iso_out w1a 44.645
ra2 w1a w1b 44.645
ra3 w1b w1c 44.645
ra4 w1c inv1_in 44.645
ca1 w1a 0 8.61875f
ca2 w1b 0 8.61875f
ca3 w1c 0 8.61875f
ca4 inv1_in 0 8.61875f

* clkinvkapwr_2, port order A KAPWR VGND VNB VPB VPWR Y
xinv1 inv1_in vdd 0 0 vdd vdd inv1_out sky130_fd_sc_hd__lpflow_clkinvkapwr_2
* li1, 20 um in 2 sections: 71.76 * 20 / 2 = 717.6 ohm, 0.1499 * 20 / 2 = 1.499 fF
rb1 inv1_out w2a 717.6
rb2 w2a inv2_in 717.6
cb1 w2a 0 1.499f
cb2 inv2_in 0 1.499f

xinv2 inv2_in vdd 0 0 vdd vdd inv2_out sky130_fd_sc_hd__lpflow_clkinvkapwr_2
* met2, 500 um in 5 sections: 0.8929 * 500 / 5 = 89.29 ohm, 0.136233 * 500 / 5 = 13.6233 fF
rc1 inv2_out w3a 89.29
rc2 w3a w3b 89.29
rc3 w3b w3c 89.29
rc4 w3c w3d 89.29
rc5 w3d inv3_in 89.29
cc1 w3a 0 13.6233f
cc2 w3b 0 13.6233f
cc3 w3c 0 13.6233f
cc4 w3d 0 13.6233f
cc5 inv3_in 0 13.6233f

xinv3 inv3_in vdd 0 0 vdd vdd inv3_out sky130_fd_sc_hd__lpflow_clkinvkapwr_2
* met1, 100 um in 3 sections: 0.8929 * 100 / 3 = 29.763333 ohm, 0.172375 * 100 / 3 = 5.7458333 fF
rd1 inv3_out w4a 29.763333
rd2 w4a w4b 29.763333
rd3 w4b y 29.763333
cd1 w4a 0 5.7458333f
cd2 w4b 0 5.7458333f
cd3 y 0 5.7458333f

* the chain's load
cload y 0 10f
.end
