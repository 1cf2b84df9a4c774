* rx_lane: pad to demultiplexed decisions
.subckt rx_lane rxp rxn ckp ckn iref cal_en
+ ctle0 ctle1 ctle2 ctle3
+ fe0 fe1 fe2 fe3 fe4 fe5
+ tap0 tap1 tap2 tap3 tap4 tap5
+ dlev0 dlev1 dlev2 dlev3 dlev4 dlev5 dlevb0 dlevb1 dlevb2 dlevb3 dlevb4 dlevb5
+ trde0 trde1 trde2 trde3 trde4 trde5 trdeb0 trdeb1 trdeb2 trdeb3 trdeb4 trdeb5
+ tree0 tree1 tree2 tree3 tree4 tree5 treeb0 treeb1 treeb2 treeb3 treeb4 treeb5
+ trdo0 trdo1 trdo2 trdo3 trdo4 trdo5 trdob0 trdob1 trdob2 trdob3 trdob4 trdob5
+ treo0 treo1 treo2 treo3 treo4 treo5 treob0 treob1 treob2 treob3 treob4 treob5
+ d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 clk_div vdd vss

Xbias iref nbias vcm_in vdd vss bias
Xclock ckp ckn ck ckb vdd vss clk_buf

* front end
Xterm rxp rxn inp inn vcm_in cal_en vdd vss rx_term
Xctle inp inn ctlep ctlen ctle0 ctle1 ctle2 ctle3 nbias vdd vss ctle
Xtra ctlep ctlen trap tran fe0 fe1 fe2 fe3 fe4 fe5 nbias vdd vss tra

* even path samples on CK, its tap from the odd decision
Xeven trap tran qodd qbodd ck qeven qbeven eeven
+ tap0 tap1 tap2 tap3 tap4 tap5
+ trde0 trde1 trde2 trde3 trde4 trde5 trdeb0 trdeb1 trdeb2 trdeb3 trdeb4 trdeb5
+ tree0 tree1 tree2 tree3 tree4 tree5 treeb0 treeb1 treeb2 treeb3 treeb4 treeb5
+ dlev0 dlev1 dlev2 dlev3 dlev4 dlev5 dlevb0 dlevb1 dlevb2 dlevb3 dlevb4 dlevb5
+ nbias vdd vss rx_path

* odd path samples on CKB, its tap from the even decision
Xodd trap tran qeven qbeven ckb qodd qbodd eodd
+ tap0 tap1 tap2 tap3 tap4 tap5
+ trdo0 trdo1 trdo2 trdo3 trdo4 trdo5 trdob0 trdob1 trdob2 trdob3 trdob4 trdob5
+ treo0 treo1 treo2 treo3 treo4 treo5 treob0 treob1 treob2 treob3 treob4 treob5
+ dlev0 dlev1 dlev2 dlev3 dlev4 dlev5 dlevb0 dlevb1 dlevb2 dlevb3 dlevb4 dlevb5
+ nbias vdd vss rx_path

* demultiplexers and divider
Xdivider ck ckb rck_even rck_odd clk_div vdd vss clk_div
Xdemux_even qeven eeven ck rck_even d0 d1 d2 d3 e0 vdd vss demux_1to4
Xdemux_odd qodd eodd ckb rck_odd d4 d5 d6 d7 e1 vdd vss demux_1to4
.ends rx_lane
