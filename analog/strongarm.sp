* strongarm: StrongARM comparator with a threshold pair for trim and dlev
.subckt strongarm inp inn clk outp outn trim0 trim1 trim2 trim3 trim4 trim5 dlev0 dlev1 dlev2 dlev3 dlev4 dlev5 vdd vss

* Each device carries its own 10 mV sigma of threshold offset, whatever its size, so the pairs
* that set the offset are drawn as fingers, each its own instance, and their mismatch averages.
* Every finger costs lane time, so each pair has only as many as its share of the offset needs.

* input pair and clocked tail
Ninp0 xp inp tail vss nmos_lvt l=20n nfin=6 $ 12 fins in two fingers, 0.2 to 0.7 fF on the summer output, which drives two slicers
Ninp1 xp inp tail vss nmos_lvt l=20n nfin=6 $ matches Ninp0
Ninn0 xn inn tail vss nmos_lvt l=20n nfin=6 $ matches Ninp0
Ninn1 xn inn tail vss nmos_lvt l=20n nfin=6 $ matches Ninp0
Ntail tail clk vss vss nmos_lvt l=20n nfin=12 $ the pairs at low overdrive gain more before the latch turns on, 1.7 ps slower than 20 fins at ss_hot
Nauxp0 xp gp tail vss nmos_slvt l=20n nfin=3 $ 12 fins in four fingers, slvt because the gates sit about 50 mV below the input common mode
Nauxp1 xp gp tail vss nmos_slvt l=20n nfin=3 $ matches Nauxp0
Nauxp2 xp gp tail vss nmos_slvt l=20n nfin=3 $ matches Nauxp0
Nauxp3 xp gp tail vss nmos_slvt l=20n nfin=3 $ matches Nauxp0
Nauxn0 xn gn tail vss nmos_slvt l=20n nfin=3 $ matches Nauxp0
Nauxn1 xn gn tail vss nmos_slvt l=20n nfin=3 $ matches Nauxp0
Nauxn2 xn gn tail vss nmos_slvt l=20n nfin=3 $ matches Nauxp0
Nauxn3 xn gn tail vss nmos_slvt l=20n nfin=3 $ matches Nauxp0

* The latch pair's offset reaches the input divided by the gain at xp and xn when it turns on,
* which is below 1 and falls as the threshold pair takes more of the tail current.

* regenerative latch
Nlatn0 outn outp xp vss nmos_slvt l=20n nfin=3 $ 12 fins in four fingers, slvt is faster and has a sixth less offset than lvt
Nlatn1 outn outp xp vss nmos_slvt l=20n nfin=3 $ matches Nlatn0
Nlatn2 outn outp xp vss nmos_slvt l=20n nfin=3 $ matches Nlatn0
Nlatn3 outn outp xp vss nmos_slvt l=20n nfin=3 $ matches Nlatn0
Nlatp0 outp outn xn vss nmos_slvt l=20n nfin=3 $ matches Nlatn0
Nlatp1 outp outn xn vss nmos_slvt l=20n nfin=3 $ matches Nlatn0
Nlatp2 outp outn xn vss nmos_slvt l=20n nfin=3 $ matches Nlatn0
Nlatp3 outp outn xn vss nmos_slvt l=20n nfin=3 $ matches Nlatn0
Nlpn outn outp vdd vdd pmos_lvt l=20n nfin=3 $ small, a stronger pmos delays the output fall
Nlpp outp outn vdd vdd pmos_lvt l=20n nfin=3 $ matches Nlpn

* precharge while clk is low
Npren outn clk vdd vdd pmos_lvt l=20n nfin=2 $ outputs above 0.9 vdd 30 ps into the 78 ps reset
Nprep outp clk vdd vdd pmos_lvt l=20n nfin=2 $ matches Npren
Nprexn xn clk vdd vdd pmos_lvt l=20n nfin=2 $ clears the integrating node, no memory between bits
Nprexp xp clk vdd vdd pmos_lvt l=20n nfin=2 $ matches Nprexn

* The threshold pair sits in parallel with the input pair. Its gates take the input common
* mode through Rref, plus the offset of a resistor DAC of the codes, so both pairs follow the
* input common mode. The DAC pulls the gates' common mode toward vdd/2, by about a third of its
* distance from the input's, so the step falls by about a quarter from 0.45 to 0.60 V of input
* common mode (tt). Gates biased from vdd alone moved it by a factor of two.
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
Ninv_trim4p trim4b trim4 vdd vdd pmos_lvt l=20n nfin=2 $ as Ninv_trim5p for the 375k bit
Ninv_trim4n trim4b trim4 vss vss nmos_lvt l=20n nfin=2 $ matches Ninv_trim4p
Ninv_trim5p trim5b trim5 vdd vdd pmos_lvt l=20n nfin=3 $ drives the 187.5k MSB resistors within 5 mV of the rails, so the carry from -1 to 0 is a whole step
Ninv_trim5n trim5b trim5 vss vss nmos_lvt l=20n nfin=3 $ matches Ninv_trim5p
Ninv_dlev0p dlev0b dlev0 vdd vdd pmos_lvt l=20n nfin=1 $ static inverter
Ninv_dlev0n dlev0b dlev0 vss vss nmos_lvt l=20n nfin=1 $ static inverter
Ninv_dlev1p dlev1b dlev1 vdd vdd pmos_lvt l=20n nfin=1 $ static inverter
Ninv_dlev1n dlev1b dlev1 vss vss nmos_lvt l=20n nfin=1 $ static inverter
Ninv_dlev2p dlev2b dlev2 vdd vdd pmos_lvt l=20n nfin=1 $ static inverter
Ninv_dlev2n dlev2b dlev2 vss vss nmos_lvt l=20n nfin=1 $ static inverter
Ninv_dlev3p dlev3b dlev3 vdd vdd pmos_lvt l=20n nfin=1 $ static inverter
Ninv_dlev3n dlev3b dlev3 vss vss nmos_lvt l=20n nfin=1 $ static inverter
Ninv_dlev4p dlev4b dlev4 vdd vdd pmos_lvt l=20n nfin=2 $ as Ninv_trim5p for the 450k bit
Ninv_dlev4n dlev4b dlev4 vss vss nmos_lvt l=20n nfin=2 $ matches Ninv_dlev4p
Ninv_dlev5p dlev5b dlev5 vdd vdd pmos_lvt l=20n nfin=3 $ as Ninv_trim5p for the 225k MSB resistors
Ninv_dlev5n dlev5b dlev5 vss vss nmos_lvt l=20n nfin=3 $ matches Ninv_dlev5p

* Each bit drives one node, and its complement the other, through equal resistors. The
* common mode of gn and gp then does not depend on the code, and a code step is 2 units.

* trim, a set bit 0..4 raises gn and a set trim5 (weight -32) raises gp
Rtrim0n gn trim0 {6.0meg*res_scale} $ weight 1, 3.0 mV at the input at the slow corners
Rtrim0p gp trim0b {6.0meg*res_scale} $ weight 1
Rtrim1n gn trim1 {3.0meg*res_scale} $ weight 2
Rtrim1p gp trim1b {3.0meg*res_scale} $ weight 2
Rtrim2n gn trim2 {1.5meg*res_scale} $ weight 4
Rtrim2p gp trim2b {1.5meg*res_scale} $ weight 4
Rtrim3n gn trim3 {750k*res_scale} $ weight 8
Rtrim3p gp trim3b {750k*res_scale} $ weight 8
Rtrim4n gn trim4 {375k*res_scale} $ weight 16
Rtrim4p gp trim4b {375k*res_scale} $ weight 16
Rtrim5n gn trim5b {187.5k*res_scale} $ weight -32
Rtrim5p gp trim5 {187.5k*res_scale} $ weight -32

* The bits alone leave gn one unit above gp at code 0, and this pair removes it
Rtrimzn gn vss {6.0meg*res_scale} $ one unit, evens code 0
Rtrimzp gp vdd {6.0meg*res_scale} $ one unit, evens code 0

* dlev, a set bit raises gn
Rdlev0n gn dlev0 {7.2meg*res_scale} $ weight 1, 2.5 mV at the input at the slow corners
Rdlev0p gp dlev0b {7.2meg*res_scale} $ weight 1
Rdlev1n gn dlev1 {3.6meg*res_scale} $ weight 2
Rdlev1p gp dlev1b {3.6meg*res_scale} $ weight 2
Rdlev2n gn dlev2 {1.8meg*res_scale} $ weight 4
Rdlev2p gp dlev2b {1.8meg*res_scale} $ weight 4
Rdlev3n gn dlev3 {900k*res_scale} $ weight 8
Rdlev3p gp dlev3b {900k*res_scale} $ weight 8
Rdlev4n gn dlev4 {450k*res_scale} $ weight 16
Rdlev4p gp dlev4b {450k*res_scale} $ weight 16
Rdlev5n gn dlev5 {225k*res_scale} $ weight 32
Rdlev5p gp dlev5b {225k*res_scale} $ weight 32

* At dlev 0 the complements hold gp 63 units above gn, and this pair returns them
Rdlevzn gn vdd {114.3k*res_scale} $ 63 dlev units
Rdlevzp gp vss {114.3k*res_scale} $ 63 dlev units

* DAC filter
Cdecn gn vss {30f*cap_scale} $ 0.4 ns with the DAC, filters the kickback of each decision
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
