* Clocked comparator: resistor-loaded preamplifier, StrongARM latch, set-reset latch

.subckt comparator inp inn clk outp outn vbn avdd avss dvdd dvss

* preamplifier
XMT tail vbn avss avss sg13_lv_nmos w=28u l=1u ng=4 as=9.52p ad=9.52p ps=56.68u pd=56.68u
* 4x the quantizer bias diode for 40 uA, gm/ID 18 leaves it saturated at 0.14 V
XMI1 pren inp tail avss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMI2 prep inn tail avss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* gm/ID 20 keeps Vgs near 0.42 V at vcm 0.54 V. 4 um2 trades offset (2.8 mV sigma)
* against input capacitance, which loads ladder taps of up to 21 kOhm.
XRL1 avdd pren avss rppd w=0.5u l=38.6u b=0 m=1
XRL2 avdd prep avss rppd w=0.5u l=38.6u b=0 m=1
* 20 kOhm loads give a gain near 8 and hold the latch inputs near 0.65 V at 1.08 V

* StrongARM latch
XMC common clk dvss dvss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML1 diffp prep common dvss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XML2 diffn pren common dvss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1 um2 pair, its offset divided by the preamplifier gain
XMN1 latp latn diffp dvss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 latn latp diffn dvss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1 latp latn dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 latn latp dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset while clk is low
XMR1 latp clk dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR2 latn clk dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR3 diffp clk dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR4 diffn clk dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* internal nodes are reset as well to erase the last decision

* latch buffers
XMBPN setp latp dvss dvss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBPP setp latp dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBNN setn latn dvss dvss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBNP setn latn dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum inverters, always in the same state when the latch fires
* The set-reset latch hangs on these buffers, not on the latch nodes. Its input capacitance
* depends on the stored bit and loaded the latch unevenly, which gave 5 mV of hysteresis.

* set-reset latch
XSR1 outp setn outn dvdd dvss comparator_nor
XSR2 outn setp outp dvdd dvss comparator_nor

.ends comparator

.subckt comparator_nor y a b vdd vss
XMPA mid a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB y b mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* series pair, twice the NMOS width
XMNA y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNB y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends comparator_nor
