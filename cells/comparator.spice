* StrongARM comparator
.subckt comparator inp inn clk_cmp rst_n outp outn vdd vss

* tail, on while the clock is high until the decision is held
XMtail tail clk_cmp foot vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long and weak, so the integration lasts about 1 ns at typical and the input pair runs near weak inversion
XMfoot foot hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ short and wide, adds little to the tail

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

* precharge switches, on while the clock is low or once the decision is held
XMrip intp clk_cmp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ restores 14 fF within a few ns
XMrin intn clk_cmp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as XMrip
XMrlp latp clk_cmp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, the latch nodes carry a few fF
XMrln latn clk_cmp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as XMrlp
XMdip intp hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as XMrip
XMdin intn hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as XMrip
XMdlp latp hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as XMrlp
XMdln latn hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as XMrlp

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

* decided, undec = not(setp and outp or setn and outn)
* The evaluation ends once the output latch holds the new decision, so the input pair keeps a channel under the
* held plates for a few ns instead of the whole half clock, and a slow decision is never cut short. While rst_n
* is low the output latch cannot take a positive decision, so the evaluation may last the half clock.
XMan1 undec setp ua vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMan2 ua outp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMan3 undec setn ub vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMan4 ub outn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMap1 uc setp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ doubled for the stack of two
XMap2 uc outp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ doubled for the stack of two
XMap3 undec setn uc vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ doubled for the stack of two
XMap4 undec outn uc vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ doubled for the stack of two
XMdn dec undec vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMdp dec undec vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum

* done latch, set high while the clock is low, pulled low by dec while it is high, then kept low
XMhp hold clk_cmp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMhn1 hold dec ha vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ doubled for the stack of two
XMhn2 ha clk_cmp vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ doubled for the stack of two
XMhn3 hold holdb ha vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeps hold low
XMkp hold holdb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper, loses to the pull-down
XMgn holdb hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMgp holdb hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum

* estimated wire loads
Cwip intp vss 1f $ estimated wire load
Cwin intn vss 1f $ estimated wire load
Cwlp latp vss 1f $ estimated wire load
Cwln latn vss 1f $ estimated wire load
Cwundec undec vss 0.5f $ estimated wire load
Cwdec dec vss 0.5f $ estimated wire load
Cwhold hold vss 1f $ estimated wire load, hold runs to the tail and the precharge
Cwholdb holdb vss 0.5f $ estimated wire load
.ends
