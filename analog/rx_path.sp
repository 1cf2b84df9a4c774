* rx_path: one half-rate path, summer to latched decisions
.subckt rx_path inp inn tapp tapn clk q qb errq
+ tap0 tap1 tap2 tap3 tap4 tap5
+ trd0 trd1 trd2 trd3 trd4 trd5 trdb0 trdb1 trdb2 trdb3 trdb4 trdb5
+ tre0 tre1 tre2 tre3 tre4 tre5 treb0 treb1 treb2 treb3 treb4 treb5
+ dlev0 dlev1 dlev2 dlev3 dlev4 dlev5 dlevb0 dlevb1 dlevb2 dlevb3 dlevb4 dlevb5
+ nbias vdd vss

Xsummer inp inn tapp tapn sump sumn tap0 tap1 tap2 tap3 tap4 tap5 nbias vdd vss dfe_summer

* data slicer, threshold at zero
Xdata sump sumn clk datp datn trd0 trd1 trd2 trd3 trd4 trd5 trdb0 trdb1 trdb2 trdb3 trdb4 trdb5
+ vss vss vss vss vss vss vdd vdd vdd vdd vdd vdd vdd vss strongarm
Xdata_latch datn datp q qb vdd vss sr_latch

* error slicer, threshold at +dlev
Xerror sump sumn clk errp errn tre0 tre1 tre2 tre3 tre4 tre5 treb0 treb1 treb2 treb3 treb4 treb5
+ dlev0 dlev1 dlev2 dlev3 dlev4 dlev5 dlevb0 dlevb1 dlevb2 dlevb3 dlevb4 dlevb5 vdd vss strongarm
Xerror_latch errn errp errq errqb vdd vss sr_latch
.ends rx_path
