* strongarm: StrongARM comparator with a threshold pair for trim and dlev
.subckt strongarm inp inn clk outp outn trim0 trim1 trim2 trim3 trim4 trim5 dlev0 dlev1 dlev2 dlev3 dlev4 dlev5 vdd vss

* input pair and clocked tail
Ninp xp inp tail vss nmos_lvt l=20n nfin=12 $ 0.2 to 0.7 fF on the summer output, which drives two slicers
Ninn xn inn tail vss nmos_lvt l=20n nfin=12 $ matches Ninp
Ntail tail clk vss vss nmos_lvt l=20n nfin=40 $ clk pin under 3 fF, a larger tail gains under 1 ps
Nauxp xp gp tail vss nmos_lvt l=20n nfin=24 $ twice the input pair, so the DAC needs half the swing
Nauxn xn gn tail vss nmos_lvt l=20n nfin=24 $ matches Nauxp

* regenerative latch
Nlatn outn outp xp vss nmos_lvt l=20n nfin=12 $ as the input pair, a larger one only loads the outputs
Nlatp outp outn xn vss nmos_lvt l=20n nfin=12 $ matches Nlatn
Nlpn outn outp vdd vdd pmos_lvt l=20n nfin=3 $ small, a stronger pmos delays the output fall
Nlpp outp outn vdd vdd pmos_lvt l=20n nfin=3 $ matches Nlpn

* precharge while clk is low
Npren outn clk vdd vdd pmos_lvt l=20n nfin=2 $ outputs above 0.9 vdd 30 ps into the 78 ps reset
Nprep outp clk vdd vdd pmos_lvt l=20n nfin=2 $ matches Npren
Nprexn xn clk vdd vdd pmos_lvt l=20n nfin=2 $ clears the integrating node, no memory between bits
Nprexp xp clk vdd vdd pmos_lvt l=20n nfin=2 $ matches Nprexn

* The threshold pair sits in parallel with the input pair. Its gates take the input common
* mode through Rref, plus the offset of a resistor DAC of the codes, so both pairs work at the
* same common mode. The step then holds within 8% from 0.45 to 0.60 V of input common mode,
* where gates biased from vdd alone moved it by a factor of two.
Rrefnp gn inp {40k*res_scale} $ 3% gain loss on the summer with two slicers
Rrefnn gn inn {40k*res_scale} $ matches Rrefnp
Rrefpp gp inp {40k*res_scale} $ matches Rrefnp
Rrefpn gp inn {40k*res_scale} $ matches Rrefnp

* code complements
Ninv_trim0p trim0b trim0 vdd vdd pmos_lvt l=20n nfin=1 $ static inverter
Ninv_trim0n trim0b trim0 vss vss nmos_lvt l=20n nfin=1 $ static inverter
Ninv_trim1p trim1b trim1 vdd vdd pmos_lvt l=20n nfin=1 $ static inverter
Ninv_trim1n trim1b trim1 vss vss nmos_lvt l=20n nfin=1 $ static inverter
Ninv_trim2p trim2b trim2 vdd vdd pmos_lvt l=20n nfin=1 $ static inverter
Ninv_trim2n trim2b trim2 vss vss nmos_lvt l=20n nfin=1 $ static inverter
Ninv_trim3p trim3b trim3 vdd vdd pmos_lvt l=20n nfin=1 $ static inverter
Ninv_trim3n trim3b trim3 vss vss nmos_lvt l=20n nfin=1 $ static inverter
Ninv_trim4p trim4b trim4 vdd vdd pmos_lvt l=20n nfin=1 $ static inverter
Ninv_trim4n trim4b trim4 vss vss nmos_lvt l=20n nfin=1 $ static inverter
Ninv_trim5p trim5b trim5 vdd vdd pmos_lvt l=20n nfin=1 $ static inverter
Ninv_trim5n trim5b trim5 vss vss nmos_lvt l=20n nfin=1 $ static inverter
Ninv_dlev0p dlev0b dlev0 vdd vdd pmos_lvt l=20n nfin=1 $ static inverter
Ninv_dlev0n dlev0b dlev0 vss vss nmos_lvt l=20n nfin=1 $ static inverter
Ninv_dlev1p dlev1b dlev1 vdd vdd pmos_lvt l=20n nfin=1 $ static inverter
Ninv_dlev1n dlev1b dlev1 vss vss nmos_lvt l=20n nfin=1 $ static inverter
Ninv_dlev2p dlev2b dlev2 vdd vdd pmos_lvt l=20n nfin=1 $ static inverter
Ninv_dlev2n dlev2b dlev2 vss vss nmos_lvt l=20n nfin=1 $ static inverter
Ninv_dlev3p dlev3b dlev3 vdd vdd pmos_lvt l=20n nfin=1 $ static inverter
Ninv_dlev3n dlev3b dlev3 vss vss nmos_lvt l=20n nfin=1 $ static inverter
Ninv_dlev4p dlev4b dlev4 vdd vdd pmos_lvt l=20n nfin=1 $ static inverter
Ninv_dlev4n dlev4b dlev4 vss vss nmos_lvt l=20n nfin=1 $ static inverter
Ninv_dlev5p dlev5b dlev5 vdd vdd pmos_lvt l=20n nfin=1 $ static inverter
Ninv_dlev5n dlev5b dlev5 vss vss nmos_lvt l=20n nfin=1 $ static inverter

* Each bit drives one node, and its complement the other, through equal resistors. The
* common mode of gn and gp then does not depend on the code, and a code step is 2 units.

* trim, a set bit 0..4 raises gn and a set trim5 (weight -32) raises gp
Rtrim0n gn trim0 {14.4meg*res_scale} $ weight 1, 2.7 mV at the input
Rtrim0p gp trim0b {14.4meg*res_scale} $ weight 1
Rtrim1n gn trim1 {7.2meg*res_scale} $ weight 2
Rtrim1p gp trim1b {7.2meg*res_scale} $ weight 2
Rtrim2n gn trim2 {3.6meg*res_scale} $ weight 4
Rtrim2p gp trim2b {3.6meg*res_scale} $ weight 4
Rtrim3n gn trim3 {1.8meg*res_scale} $ weight 8
Rtrim3p gp trim3b {1.8meg*res_scale} $ weight 8
Rtrim4n gn trim4 {900k*res_scale} $ weight 16
Rtrim4p gp trim4b {900k*res_scale} $ weight 16
Rtrim5n gn trim5b {450k*res_scale} $ weight -32
Rtrim5p gp trim5 {450k*res_scale} $ weight -32

* The bits alone leave gn one unit above gp at code 0, and this pair removes it
Rtrimzn gn vss {14.4meg*res_scale} $ one unit, evens code 0
Rtrimzp gp vdd {14.4meg*res_scale} $ one unit, evens code 0

* dlev, a set bit raises gn
Rdlev0n gn dlev0 {16meg*res_scale} $ weight 1, 2.4 mV at the input
Rdlev0p gp dlev0b {16meg*res_scale} $ weight 1
Rdlev1n gn dlev1 {8meg*res_scale} $ weight 2
Rdlev1p gp dlev1b {8meg*res_scale} $ weight 2
Rdlev2n gn dlev2 {4meg*res_scale} $ weight 4
Rdlev2p gp dlev2b {4meg*res_scale} $ weight 4
Rdlev3n gn dlev3 {2meg*res_scale} $ weight 8
Rdlev3p gp dlev3b {2meg*res_scale} $ weight 8
Rdlev4n gn dlev4 {1meg*res_scale} $ weight 16
Rdlev4p gp dlev4b {1meg*res_scale} $ weight 16
Rdlev5n gn dlev5 {500k*res_scale} $ weight 32
Rdlev5p gp dlev5b {500k*res_scale} $ weight 32

* At dlev 0 the complements hold gp 63 units above gn, and this pair returns them
Rdlevzn gn vdd {254k*res_scale} $ 63 dlev units
Rdlevzp gp vss {254k*res_scale} $ 63 dlev units

* DAC filter
Cdecn gn vss {30f*cap_scale} $ 0.5 ns with the DAC, filters the kickback of each decision
Cdecp gp vss {30f*cap_scale} $ matches Cdecn
Cdiff gn gp {30f*cap_scale} $ lowers the differential kT/C noise of the DAC nodes

* wire loads
Cwire_tail tail vss {0.15f*cap_scale*wire_scale}
Cwire_xp xp vss {0.15f*cap_scale*wire_scale}
Cwire_xn xn vss {0.15f*cap_scale*wire_scale}
Cwire_gp gp vss {0.15f*cap_scale*wire_scale}
Cwire_gn gn vss {0.15f*cap_scale*wire_scale}
Cwire_outp outp vss {0.15f*cap_scale*wire_scale}
Cwire_outn outn vss {0.15f*cap_scale*wire_scale}
Cwire_trim0b trim0b vss {0.15f*cap_scale*wire_scale}
Cwire_trim1b trim1b vss {0.15f*cap_scale*wire_scale}
Cwire_trim2b trim2b vss {0.15f*cap_scale*wire_scale}
Cwire_trim3b trim3b vss {0.15f*cap_scale*wire_scale}
Cwire_trim4b trim4b vss {0.15f*cap_scale*wire_scale}
Cwire_trim5b trim5b vss {0.15f*cap_scale*wire_scale}
Cwire_dlev0b dlev0b vss {0.15f*cap_scale*wire_scale}
Cwire_dlev1b dlev1b vss {0.15f*cap_scale*wire_scale}
Cwire_dlev2b dlev2b vss {0.15f*cap_scale*wire_scale}
Cwire_dlev3b dlev3b vss {0.15f*cap_scale*wire_scale}
Cwire_dlev4b dlev4b vss {0.15f*cap_scale*wire_scale}
Cwire_dlev5b dlev5b vss {0.15f*cap_scale*wire_scale}
.ends strongarm
