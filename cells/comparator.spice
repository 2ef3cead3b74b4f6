* StrongARM comparator
.subckt comparator inp inn clk_cmp rst_n outp outn vdd vss

* clocked tail
XMtail tail clk_cmp vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long and weak, so the integration lasts about 1.3 ns and the input pair runs near weak inversion

* input pair
XMinp intp inp tail vss sg13_lv_nmos w=2u l=0.7u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1.4 um2 for about 3.3 mV threshold sigma at 8 fF input capacitance
XMinn intn inn tail vss sg13_lv_nmos w=2u l=0.7u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as XMinp

* integration capacitors
XCip intp vss cap_cmim w=3u l=3u $ about 14 fF, sets the integration time and so the noise
XCin intn vss cap_cmim w=3u l=3u $ same as XCip

* cross-coupled latch
XMlnp latp latn intp vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ longer than minimum to keep its offset share near 1 mV
XMlnn latn latp intn vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as XMlnp
XMlpp latp latn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ acts after the integration, its mismatch hardly counts
XMlpn latn latp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as XMlpp

* precharge switches
XMrip intp clk_cmp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ restores 14 fF within a few ns
XMrin intn clk_cmp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as XMrip
XMrlp latp clk_cmp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, the latch nodes carry a few fF
XMrln latn clk_cmp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as XMrlp

* output inverters
XMsnp setp latp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stronger than the PMOS for a low trip point
XMspp setp latp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, light load on latp
XMsnn setn latn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as XMsnp
XMspn setn latn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as XMspp

* reset complement
XMrstn rst rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, static control
XMrstp rst rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, static control

* set side, outp = nor(setn, outn, rst)
XMqn1 outp setn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, drives one buffer input
XMqn2 outp outn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMqn3 outp rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMqp1 qa setn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ doubled for the stack of three
XMqp2 qb outn qa vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ doubled for the stack of three
XMqp3 outp rst qb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ doubled for the stack of three

* reset side, outn = not(setp and rst_n or outp)
* Gating setp with rst_n keeps outn high while rst_n is low, even during an evaluation.
XMbn1 outn setp bc vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMbn2 bc rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMbn3 outn outp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMbp1 bd setp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ doubled for the stack of two
XMbp2 bd rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ doubled for the stack of two
XMbp3 outn outp bd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ doubled for the stack of two

* estimated wire loads
Cwip intp vss 1f $ estimated wire load
Cwin intn vss 1f $ estimated wire load
Cwlp latp vss 1f $ estimated wire load
Cwln latn vss 1f $ estimated wire load
.ends
