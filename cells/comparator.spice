* StrongARM comparator
.subckt comparator inp inn clk_cmp rst_n outp outn vdd vss

* clocked tail
XMtail tail en vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long and weak, so the integration lasts a few ns and the narrow pair runs near weak inversion

* input pair
XMinp dp inp tail vss sg13_lv_nmos w=0.4u l=3.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 1.4 um2 for about 3.3 mV threshold sigma, narrow because the idle gate current scales with the width
XMinn dn inn tail vss sg13_lv_nmos w=0.4u l=3.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ same as XMinp

* cascodes, off while idle so the pair's drains can be parked
XMcp intp en dp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ short, wider than the pair, adds little offset
XMcn intn en dn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as XMcp

* integration capacitors
.param cint_side=4u $ about 25 fF, sets the integration time and so the noise
XCip intp vss cap_cmim w={cint_side} l={cint_side}
XCin intn vss cap_cmim w={cint_side} l={cint_side}

* cross-coupled latch
XMlnp latp latn intp vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ longer than minimum to keep its offset share near 1 mV
XMlnn latn latp intn vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as XMlnp
XMlpp latp latn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ acts after the integration, its mismatch hardly counts
XMlpn latn latp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as XMlpp

* precharge switches
XMrip intp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ restores 25 fF within a few ns
XMrin intn en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as XMrip
XMrlp latp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, the latch nodes carry a few fF
XMrln latn en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as XMrlp

* park the pair's sources and drains while idle
* One diode below vdd (0.88 V at ff, 70 C and 1.08 V) the device on a high plate has no channel, and the device
* on a low plate sees at most 0.66 V from gate to edge, so the held difference loses about 0.7 pA.
XMpp dp en park vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, passes 0.9 V with its gate at vss
XMpn dn en park vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as XMpp
XMpt tail en park vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as XMpp
XCpark park vss cap_cmim w=3u l=3u $ about 14 fF, takes the charge of the parked nodes after each decision

* park level, an eighth of a diode stack below vdd
* The stack draws about 30 nA at ff, 70 C and 1.08 V, and 0.5 nA at typical.
XMk1 vdd vdd park vss sg13_lv_nmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ deep in weak inversion, wide enough to hold the level against the tail leakage
XMk2 park park k2 vss sg13_lv_nmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ same as XMk1
XMk3 k2 k2 k3 vss sg13_lv_nmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ same as XMk1
XMk4 k3 k3 k4 vss sg13_lv_nmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ same as XMk1
XMk5 k4 k4 k5 vss sg13_lv_nmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ same as XMk1
XMk6 k5 k5 k6 vss sg13_lv_nmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ same as XMk1
XMk7 k6 k6 k7 vss sg13_lv_nmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ same as XMk1
XMk8 k7 k7 vss vss sg13_lv_nmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ same as XMk1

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
* The evaluation ends only once the output latch holds the new decision, so a slow decision is never cut short.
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

* clock complement
XMcbn clkb clk_cmp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMcbp clkb clk_cmp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum

* done latch, hold = nor(dec, holdb) and holdb = nor(hold, clkb), cleared while clk_cmp is low
XMhn1 hold dec vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMhn2 hold holdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMhp1 ha dec vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ doubled for the stack of two
XMhp2 hold holdb ha vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ doubled for the stack of two
XMgn1 holdb hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMgn2 holdb clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMgp1 hb hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ doubled for the stack of two
XMgp2 holdb clkb hb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ doubled for the stack of two

* evaluation enable, en = clk_cmp and hold
XMen1 enb clk_cmp ea vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ doubled for the stack of two
XMen2 ea hold vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ doubled for the stack of two
XMep1 enb clk_cmp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives the enable buffer
XMep2 enb hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ same as XMep1
XMbn en enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives ten gates, about 10 fF
XMbp en enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS for even edges

* estimated wire loads
Cwip intp vss 1f $ estimated wire load
Cwin intn vss 1f $ estimated wire load
Cwlp latp vss 1f $ estimated wire load
Cwln latn vss 1f $ estimated wire load
Cwen en vss 2f $ estimated wire load, en runs to every switch
.ends
