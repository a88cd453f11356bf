* Clocked comparator: resistor-loaded preamplifier, StrongARM latch, NAND set-reset latch

.subckt comparator inp inn clk outp outn vbn avdd avss dvdd dvss

* preamplifier
XMT tail vbn avss avss sg13_lv_nmos w=28u l=1u ng=4 as=9.52p ad=9.52p ps=56.68u pd=56.68u
* 4x the quantizer bias diode for 40 uA, gm/ID 18 leaves it saturated at 0.14 V
XMI1 pren inp tail avss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMI2 prep inn tail avss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* 8 um2 each for 2 mV sigma, gm/ID 20 keeps Vgs near 0.4 V at vcm 0.54 V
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

* set-reset latch
XSR1 outp latp outn dvdd dvss comparator_nand
XSR2 outn latn outp dvdd dvss comparator_nand

.ends comparator

.subckt comparator_nand y a b vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.36u pd=2.36u
XMPB y b vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.36u pd=2.36u
XMNA y a mid vss sg13_lv_nmos w=0.84u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.36u pd=2.36u
XMNB mid b vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.36u pd=2.36u
.ends comparator_nand
