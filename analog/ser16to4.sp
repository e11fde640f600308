.func fin_area(n) {n*8.64e-16}
.func fin_perimeter(n) {(54*n+64)*1e-9}

* each net carries its {cwire} in the subcircuit that drives it

* tspc flop, qb is dynamic while ck is low
.subckt ser16to4_tspc d ck qb vdd vss params: size=1
N1 s1 d vdd vdd pmos_lvt l=21n nfin={size} asej={fin_area(size)} adej={fin_area(size)} psej={fin_perimeter(size)} pdej={fin_perimeter(size)}
N2 x ck s1 vdd pmos_lvt l=21n nfin={size} asej={fin_area(size)} adej={fin_area(size)} psej={fin_perimeter(size)} pdej={fin_perimeter(size)}
N3 x d vss vss nmos_lvt l=21n nfin={size} asej={fin_area(size)} adej={fin_area(size)} psej={fin_perimeter(size)} pdej={fin_perimeter(size)}
* stage 2 at four fins a unit pulls y down before stage 3 can drag qb far below vdd
* on a rising edge that keeps a high qb
N4 y ck vdd vdd pmos_lvt l=21n nfin={size} asej={fin_area(size)} adej={fin_area(size)} psej={fin_perimeter(size)} pdej={fin_perimeter(size)}
N5 y x s2 vss nmos_lvt l=21n nfin={4*size} asej={fin_area(4*size)} adej={fin_area(4*size)} psej={fin_perimeter(4*size)} pdej={fin_perimeter(4*size)}
N6 s2 ck vss vss nmos_lvt l=21n nfin={4*size} asej={fin_area(4*size)} adej={fin_area(4*size)} psej={fin_perimeter(4*size)} pdej={fin_perimeter(4*size)}
N7 qb y vdd vdd pmos_lvt l=21n nfin={2*size} asej={fin_area(2*size)} adej={fin_area(2*size)} psej={fin_perimeter(2*size)} pdej={fin_perimeter(2*size)}
N8 qb ck s3 vss nmos_lvt l=21n nfin={size} asej={fin_area(size)} adej={fin_area(size)} psej={fin_perimeter(size)} pdej={fin_perimeter(size)}
N9 s3 y vss vss nmos_lvt l=21n nfin={size} asej={fin_area(size)} adej={fin_area(size)} psej={fin_perimeter(size)} pdej={fin_perimeter(size)}
C1 s1 vss {cwire}
C2 x vss {cwire}
C3 y vss {cwire}
C4 s2 vss {cwire}
C5 qb vss {cwire}
C6 s3 vss {cwire}
.ends ser16to4_tspc

* flop with static outputs of both polarities
.subckt ser16to4_flop d ck q qb vdd vss
Xstore d ck x vdd vss ser16to4_tspc
N1 q x vdd vdd pmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
N2 q x vss vss nmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
N3 qb q vdd vdd pmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
N4 qb q vss vss nmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
C1 q vss {cwire}
C2 qb vss {cwire}
.ends ser16to4_flop

* state flop, q for the divider and the copies and a late pair (late, qb) for
* the selects. the selects leave q through two extra inverters for the hold
* margin of the retimers, because each lane's select is launched on that
* retimer's own clock. the same path sets the setup of the pre and post
* retimers at ss_hot with doubled wire loads, so the extra inverters are no
* narrower than the output stage
* size sets the tspc stages and drive the output inverters
.subckt ser16to4_state d ck q qb late vdd vss params: size=1 drive=1
Xstore d ck x vdd vss ser16to4_tspc size={size}
N1 q x vdd vdd pmos_lvt l=21n nfin={2*drive} asej={fin_area(2*drive)} adej={fin_area(2*drive)} psej={fin_perimeter(2*drive)} pdej={fin_perimeter(2*drive)}
N2 q x vss vss nmos_lvt l=21n nfin={2*drive} asej={fin_area(2*drive)} adej={fin_area(2*drive)} psej={fin_perimeter(2*drive)} pdej={fin_perimeter(2*drive)}
N7 lag1 q vdd vdd pmos_lvt l=21n nfin={2*drive} asej={fin_area(2*drive)} adej={fin_area(2*drive)} psej={fin_perimeter(2*drive)} pdej={fin_perimeter(2*drive)}
N8 lag1 q vss vss nmos_lvt l=21n nfin={2*drive} asej={fin_area(2*drive)} adej={fin_area(2*drive)} psej={fin_perimeter(2*drive)} pdej={fin_perimeter(2*drive)}
N9 lag2 lag1 vdd vdd pmos_lvt l=21n nfin={2*drive} asej={fin_area(2*drive)} adej={fin_area(2*drive)} psej={fin_perimeter(2*drive)} pdej={fin_perimeter(2*drive)}
N10 lag2 lag1 vss vss nmos_lvt l=21n nfin={2*drive} asej={fin_area(2*drive)} adej={fin_area(2*drive)} psej={fin_perimeter(2*drive)} pdej={fin_perimeter(2*drive)}
N3 qb lag2 vdd vdd pmos_lvt l=21n nfin={2*drive} asej={fin_area(2*drive)} adej={fin_area(2*drive)} psej={fin_perimeter(2*drive)} pdej={fin_perimeter(2*drive)}
N4 qb lag2 vss vss nmos_lvt l=21n nfin={2*drive} asej={fin_area(2*drive)} adej={fin_area(2*drive)} psej={fin_perimeter(2*drive)} pdej={fin_perimeter(2*drive)}
N5 late qb vdd vdd pmos_lvt l=21n nfin={2*drive} asej={fin_area(2*drive)} adej={fin_area(2*drive)} psej={fin_perimeter(2*drive)} pdej={fin_perimeter(2*drive)}
N6 late qb vss vss nmos_lvt l=21n nfin={2*drive} asej={fin_area(2*drive)} adej={fin_area(2*drive)} psej={fin_perimeter(2*drive)} pdej={fin_perimeter(2*drive)}
C1 q vss {cwire}
C2 qb vss {cwire}
C3 late vss {cwire}
C4 lag1 vss {cwire}
C5 lag2 vss {cwire}
.ends ser16to4_state

* static latch, transparent while en is high, qb is the inverted d
.subckt ser16to4_latch d en enb qb vdd vss
N1 d en n vss nmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
N2 d enb n vdd pmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
N3 qb n vdd vdd pmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
N4 qb n vss vss nmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
N5 f1 qb vdd vdd pmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
N6 n en f1 vdd pmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
N7 n enb f2 vss nmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
N8 f2 qb vss vss nmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
C1 n vss {cwire}
C2 qb vss {cwire}
C3 f1 vss {cwire}
C4 f2 vss {cwire}
.ends ser16to4_latch

* 4:1 select, state (a, b) = 10, 11, 01, 00 passes g0, g1, g2, g3
.subckt ser16to4_mux g0 g1 g2 g3 a ab b bb m vdd vss
N1 g0 a low vss nmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
N2 g0 ab low vdd pmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
N3 g3 ab low vss nmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
N4 g3 a low vdd pmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
N5 g1 a high vss nmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
N6 g1 ab high vdd pmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
N7 g2 ab high vss nmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
N8 g2 a high vdd pmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
N9 high b m vss nmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
N10 high bb m vdd pmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
N11 low bb m vss nmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
N12 low b m vdd pmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
C1 low vss {cwire}
C2 high vss {cwire}
C3 m vss {cwire}
.ends ser16to4_mux

* r follows m while neg is low and its inverse while neg is high
* both ways pass an inverter, so the delay from the select to the retimer is
* about the same in every lane
.subckt ser16to4_polarity m neg negb r vdd vss
N1 mi m vdd vdd pmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
N2 mi m vss vss nmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
N3 mii mi vdd vdd pmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
N4 mii mi vss vss nmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
N5 mii negb r vss nmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
N6 mii neg r vdd pmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
N7 mi neg r vss nmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
N8 mi negb r vdd pmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
C1 mi vss {cwire}
C2 mii vss {cwire}
C3 r vss {cwire}
.ends ser16to4_polarity

* two inverters, the hold delay of the counter
.subckt ser16to4_delay a y vdd vss
N1 ai a vdd vdd pmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
N2 ai a vss vss nmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
N3 y ai vdd vdd pmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
N4 y ai vss vss nmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
C1 ai vss {cwire}
C2 y vss {cwire}
.ends ser16to4_delay

* retimer with output drivers, out is the inverted d
* size is that of the serialiser on the outputs, whose data pins load each output
* with about 2.7 fF a unit at tt
* slvt throughout, because its delay spreads less over the corners than lvt
.subckt ser16to4_retimer d ck out outb vdd vss params: size=1
N1 s1 d vdd vdd pmos_slvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
N2 x1 ck s1 vdd pmos_slvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
N3 x1 d vss vss nmos_slvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
N4 y ck vdd vdd pmos_slvt l=21n nfin={size} asej={fin_area(size)} adej={fin_area(size)} psej={fin_perimeter(size)} pdej={fin_perimeter(size)}
N5 y x1 s2 vss nmos_slvt l=21n nfin={3*size} asej={fin_area(3*size)} adej={fin_area(3*size)} psej={fin_perimeter(3*size)} pdej={fin_perimeter(3*size)}
N6 s2 ck vss vss nmos_slvt l=21n nfin={3*size} asej={fin_area(3*size)} adej={fin_area(3*size)} psej={fin_perimeter(3*size)} pdej={fin_perimeter(3*size)}
* x rises two stages after ck (through y) and falls one stage after it, about 3 ps
* apart, and the output stages are sized to take up the difference
N7 x y vdd vdd pmos_slvt l=21n nfin={8*size} asej={fin_area(8*size)} adej={fin_area(8*size)} psej={fin_perimeter(8*size)} pdej={fin_perimeter(8*size)}
N8 x ck s3 vss nmos_slvt l=21n nfin={4*size} asej={fin_area(4*size)} adej={fin_area(4*size)} psej={fin_perimeter(4*size)} pdej={fin_perimeter(4*size)}
N9 s3 y vss vss nmos_slvt l=21n nfin={4*size} asej={fin_area(4*size)} adej={fin_area(4*size)} psej={fin_perimeter(4*size)} pdej={fin_perimeter(4*size)}

* true side, two inverters
N10 t x vdd vdd pmos_slvt l=21n nfin={6*size} asej={fin_area(6*size)} adej={fin_area(6*size)} psej={fin_perimeter(6*size)} pdej={fin_perimeter(6*size)}
N11 t x vss vss nmos_slvt l=21n nfin={5*size} asej={fin_area(5*size)} adej={fin_area(5*size)} psej={fin_perimeter(5*size)} pdej={fin_perimeter(5*size)}
N12 out t vdd vdd pmos_slvt l=21n nfin={14*size} asej={fin_area(14*size)} adej={fin_area(14*size)} psej={fin_perimeter(14*size)} pdej={fin_perimeter(14*size)}
N13 out t vss vss nmos_slvt l=21n nfin={10*size} asej={fin_area(10*size)} adej={fin_area(10*size)} psej={fin_perimeter(10*size)} pdej={fin_perimeter(10*size)}

* complement side
* an always-on pass gate takes the place of the first inverter, so both outputs
* leave x through two stages and their four delays agree within about 1.5 ps
N14 xp vdd x vss nmos_slvt l=21n nfin={3*size} asej={fin_area(3*size)} adej={fin_area(3*size)} psej={fin_perimeter(3*size)} pdej={fin_perimeter(3*size)}
N15 xp vss x vdd pmos_slvt l=21n nfin={3*size} asej={fin_area(3*size)} adej={fin_area(3*size)} psej={fin_perimeter(3*size)} pdej={fin_perimeter(3*size)}
N16 outb xp vdd vdd pmos_slvt l=21n nfin={12*size} asej={fin_area(12*size)} adej={fin_area(12*size)} psej={fin_perimeter(12*size)} pdej={fin_perimeter(12*size)}
N17 outb xp vss vss nmos_slvt l=21n nfin={10*size} asej={fin_area(10*size)} adej={fin_area(10*size)} psej={fin_perimeter(10*size)} pdej={fin_perimeter(10*size)}
C1 s1 vss {cwire}
C2 x1 vss {cwire}
C3 y vss {cwire}
C4 s2 vss {cwire}
C5 x vss {cwire}
C6 s3 vss {cwire}
C7 t vss {cwire}
C8 xp vss {cwire}
C9 out vss {cwire}
C10 outb vss {cwire}
.ends ser16to4_retimer

.subckt ser16to4_inv a y vdd vss
N1 y a vdd vdd pmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
N2 y a vss vss nmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
C1 y vss {cwire}
.ends ser16to4_inv

.subckt ser16to4_nand a b y vdd vss
N1 y a vdd vdd pmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
N2 y b vdd vdd pmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
N3 y a s vss nmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
N4 s b vss vss nmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
C1 s vss {cwire}
C2 y vss {cwire}
.ends ser16to4_nand

.subckt ser16to4_nor a b y vdd vss
N1 s a vdd vdd pmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
N2 y b s vdd pmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
N3 y a vss vss nmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
N4 y b vss vss nmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
C1 s vss {cwire}
C2 y vss {cwire}
.ends ser16to4_nor

* load enable of one lane position, drives up to six latches
.subckt ser16to4_enable a b en enb vdd vss
Xgate a b en vdd vss ser16to4_nor
Xbar en enb vdd vss ser16to4_inv
.ends ser16to4_enable

* rst high holds the state at 00 with clk_div low. frame 0 begins on the first
* rising edge of ck0 at least 80 ps after rst falls, and clk_div first rises on
* the next one, which starts frame 1. the word launched on that edge is the
* first one captured (falling clk_div at the start of frame 3), and its bit 0
* leaves in the lane 0 window of frame 5. bit n of the stream leaves in lane
* n mod 4 of frame 5 + n div 4, and before frame 5 the lanes carry whatever the
* latches held.
.subckt ser16to4 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck0 ck90 ck180 ck270 rst pre_neg post_neg clk_div
+ dmain0 dmain0_b dmain1 dmain1_b dmain2 dmain2_b dmain3 dmain3_b
+ dpre0 dpre0_b dpre1 dpre1_b dpre2 dpre2_b dpre3 dpre3_b
+ dpost0 dpost0_b dpost1 dpost1_b dpost2 dpost2_b dpost3 dpost3_b vdd vss

* static controls
Xpre_neg pre_neg pre_neg_b vdd vss ser16to4_inv
Xpost_neg post_neg post_neg_b vdd vss ser16to4_inv
Xrst rst rst_b vdd vss ser16to4_inv

* divide by four
* (a2, b2) on ck0 steps 00, 10, 11, 01, a Johnson counter with a whole ck0
* period a stage. only a2 is reset, and b2 follows on the next edge
Xnext_a b2_held rst_b next_a2_b vdd vss ser16to4_nand
Xa2 next_a2_b ck0 a2_q a2 a2_b vdd vss ser16to4_state size=2 drive=2
Xb2 a2_held ck0 b2_q b2 b2_b vdd vss ser16to4_state size=2 drive=2

* hold delays
* both stages launch and capture on the same edge, so each reads the other
* through inverter pairs that give at least 30 ps of hold after the flop's own
* hold time at the fast corners. the nand adds to the a2 path
Xhold_a1 a2_b a2_hold1 vdd vss ser16to4_delay
Xhold_a2 a2_hold1 a2_hold2 vdd vss ser16to4_delay
Xhold_a3 a2_hold2 a2_held vdd vss ser16to4_delay
Xhold_b1 b2_b b2_hold1 vdd vss ser16to4_delay
Xhold_b2 b2_hold1 b2_held vdd vss ser16to4_delay

* state copies
* every lane selects on a state launched by its own retimer clock a frame
* ahead, so the select and polarity delays count toward hold. the copies have
* the counter's size, which cuts their own setup time by about 7 ps at ss_hot
* for the half-period steps into a0, b0, a3 and b3 and keeps their selects in
* time at ss_hot with three times the wire load
Xb0 a2_q ck180 b0_q b0 b0_b vdd vss ser16to4_state size=2 drive=2
Xa0 b2_q ck180 a0_q a0_b a0 vdd vss ser16to4_state size=2 drive=2
Xa1 b2_q ck270 a1_q a1_b a1 vdd vss ser16to4_state size=2 drive=2
Xb1 a2_q ck270 b1_q b1 b1_b vdd vss ser16to4_state size=2 drive=2
Xa3 a1_q ck90 a3_q a3_b a3 vdd vss ser16to4_state size=2 drive=2
Xb3 b1_q ck90 b3_q b3 b3_b vdd vss ser16to4_state size=2 drive=2

* clk_div and the capture clock
* the capture clock is taken from b2_q through two inverters rather than from b2
* through one, so that its last stage can be three times wider
N1 capture_buffer b2_q vdd vdd pmos_lvt l=21n nfin=4 asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
N2 capture_buffer b2_q vss vss nmos_lvt l=21n nfin=4 asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
N3 capture_clock capture_buffer vdd vdd pmos_lvt l=21n nfin=12 asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)}
N4 capture_clock capture_buffer vss vss nmos_lvt l=21n nfin=12 asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)}
N5 clk_div capture_clock vdd vdd pmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
N6 clk_div capture_clock vss vss nmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
C1 capture_buffer vss {cwire}
C2 capture_clock vss {cwire}
C3 clk_div vss {cwire}

* capture register
Xword0 d0 capture_clock word0 word0_b vdd vss ser16to4_flop
Xword1 d1 capture_clock word1 word1_b vdd vss ser16to4_flop
Xword2 d2 capture_clock word2 word2_b vdd vss ser16to4_flop
Xword3 d3 capture_clock word3 word3_b vdd vss ser16to4_flop
Xword4 d4 capture_clock word4 word4_b vdd vss ser16to4_flop
Xword5 d5 capture_clock word5 word5_b vdd vss ser16to4_flop
Xword6 d6 capture_clock word6 word6_b vdd vss ser16to4_flop
Xword7 d7 capture_clock word7 word7_b vdd vss ser16to4_flop
Xword8 d8 capture_clock word8 word8_b vdd vss ser16to4_flop
Xword9 d9 capture_clock word9 word9_b vdd vss ser16to4_flop
Xword10 d10 capture_clock word10 word10_b vdd vss ser16to4_flop
Xword11 d11 capture_clock word11 word11_b vdd vss ser16to4_flop
Xword12 d12 capture_clock word12 word12_b vdd vss ser16to4_flop
Xword13 d13 capture_clock word13 word13_b vdd vss ser16to4_flop
Xword14 d14 capture_clock word14 word14_b vdd vss ser16to4_flop
Xword15 d15 capture_clock word15 word15_b vdd vss ser16to4_flop

* load enables, open in state 11
* the capture register takes the next word just after the ck0 edge that starts
* state 00 of (a2, b2). lanes 0 and 1 read group 2 before that edge and lanes 2
* and 3 after it, so lanes 2 and 3 latch groups 2 and 3 and lanes 0 and 1 only
* group 3, all while the register still holds the word
Xload0 a0_b b0_b load0 load0_b vdd vss ser16to4_enable
Xload1 a1_b b1_b load1 load1_b vdd vss ser16to4_enable
Xload2 a2_b b2_b load2 load2_b vdd vss ser16to4_enable
Xload3 a3_b b3_b load3 load3_b vdd vss ser16to4_enable

* main copy
* a polarity stage held non-inverting gives the main lanes the select and data
* delays of the pre and post lanes, which the retimers' hold at ff_cold needs
Xheld_main0_3 word12 load0 load0_b held_main0_3 vdd vss ser16to4_latch
Xpick_main0 word0_b word4_b word8_b held_main0_3 a0 a0_b b0 b0_b raw_main0 vdd vss ser16to4_mux
Xsign_main0 raw_main0 vss vdd lane_main0 vdd vss ser16to4_polarity
Xretime_main0 lane_main0 ck180 dmain0 dmain0_b vdd vss ser16to4_retimer size=2

Xheld_main1_3 word13 load1 load1_b held_main1_3 vdd vss ser16to4_latch
Xpick_main1 word1_b word5_b word9_b held_main1_3 a1 a1_b b1 b1_b raw_main1 vdd vss ser16to4_mux
Xsign_main1 raw_main1 vss vdd lane_main1 vdd vss ser16to4_polarity
Xretime_main1 lane_main1 ck270 dmain1 dmain1_b vdd vss ser16to4_retimer size=2

Xheld_main2_2 word10 load2 load2_b held_main2_2 vdd vss ser16to4_latch
Xheld_main2_3 word14 load2 load2_b held_main2_3 vdd vss ser16to4_latch
Xpick_main2 word2_b word6_b held_main2_2 held_main2_3 a2 a2_b b2 b2_b raw_main2 vdd vss ser16to4_mux
Xsign_main2 raw_main2 vss vdd lane_main2 vdd vss ser16to4_polarity
Xretime_main2 lane_main2 ck0 dmain2 dmain2_b vdd vss ser16to4_retimer size=2

Xheld_main3_2 word11 load3 load3_b held_main3_2 vdd vss ser16to4_latch
Xheld_main3_3 word15 load3 load3_b held_main3_3 vdd vss ser16to4_latch
Xpick_main3 word3_b word7_b held_main3_2 held_main3_3 a3 a3_b b3 b3_b raw_main3 vdd vss ser16to4_mux
Xsign_main3 raw_main3 vss vdd lane_main3 vdd vss ser16to4_polarity
Xretime_main3 lane_main3 ck90 dmain3 dmain3_b vdd vss ser16to4_retimer size=2

* pre copy
* bit 16 of pre lane 3 is bit 0 of the next word, read from the capture
* register after it has changed
Xheld_pre0_3 word13 load0 load0_b held_pre0_3 vdd vss ser16to4_latch
Xpick_pre0 word1_b word5_b word9_b held_pre0_3 a0 a0_b b0 b0_b raw_pre0 vdd vss ser16to4_mux
Xsign_pre0 raw_pre0 pre_neg pre_neg_b lane_pre0 vdd vss ser16to4_polarity
Xretime_pre0 lane_pre0 ck180 dpre0 dpre0_b vdd vss ser16to4_retimer size=1

Xheld_pre1_3 word14 load1 load1_b held_pre1_3 vdd vss ser16to4_latch
Xpick_pre1 word2_b word6_b word10_b held_pre1_3 a1 a1_b b1 b1_b raw_pre1 vdd vss ser16to4_mux
Xsign_pre1 raw_pre1 pre_neg pre_neg_b lane_pre1 vdd vss ser16to4_polarity
Xretime_pre1 lane_pre1 ck270 dpre1 dpre1_b vdd vss ser16to4_retimer size=1

Xheld_pre2_2 word11 load2 load2_b held_pre2_2 vdd vss ser16to4_latch
Xheld_pre2_3 word15 load2 load2_b held_pre2_3 vdd vss ser16to4_latch
Xpick_pre2 word3_b word7_b held_pre2_2 held_pre2_3 a2 a2_b b2 b2_b raw_pre2 vdd vss ser16to4_mux
Xsign_pre2 raw_pre2 pre_neg pre_neg_b lane_pre2 vdd vss ser16to4_polarity
Xretime_pre2 lane_pre2 ck0 dpre2 dpre2_b vdd vss ser16to4_retimer size=1

Xheld_pre3_2 word12 load3 load3_b held_pre3_2 vdd vss ser16to4_latch
Xpick_pre3 word4_b word8_b held_pre3_2 word0_b a3 a3_b b3 b3_b raw_pre3 vdd vss ser16to4_mux
Xsign_pre3 raw_pre3 pre_neg pre_neg_b lane_pre3 vdd vss ser16to4_polarity
Xretime_pre3 lane_pre3 ck90 dpre3 dpre3_b vdd vss ser16to4_retimer size=1

* post copy
* bit -1 of post lane 0 is bit 15 of the last word, still held for main lane 3
Xheld_post0_3 word11 load0 load0_b held_post0_3 vdd vss ser16to4_latch
Xpick_post0 held_main3_3 word3_b word7_b held_post0_3 a0 a0_b b0 b0_b raw_post0 vdd vss ser16to4_mux
Xsign_post0 raw_post0 post_neg post_neg_b lane_post0 vdd vss ser16to4_polarity
Xretime_post0 lane_post0 ck180 dpost0 dpost0_b vdd vss ser16to4_retimer size=1

Xheld_post1_3 word12 load1 load1_b held_post1_3 vdd vss ser16to4_latch
Xpick_post1 word0_b word4_b word8_b held_post1_3 a1 a1_b b1 b1_b raw_post1 vdd vss ser16to4_mux
Xsign_post1 raw_post1 post_neg post_neg_b lane_post1 vdd vss ser16to4_polarity
Xretime_post1 lane_post1 ck270 dpost1 dpost1_b vdd vss ser16to4_retimer size=1

Xheld_post2_2 word9 load2 load2_b held_post2_2 vdd vss ser16to4_latch
Xheld_post2_3 word13 load2 load2_b held_post2_3 vdd vss ser16to4_latch
Xpick_post2 word1_b word5_b held_post2_2 held_post2_3 a2 a2_b b2 b2_b raw_post2 vdd vss ser16to4_mux
Xsign_post2 raw_post2 post_neg post_neg_b lane_post2 vdd vss ser16to4_polarity
Xretime_post2 lane_post2 ck0 dpost2 dpost2_b vdd vss ser16to4_retimer size=1

Xheld_post3_2 word10 load3 load3_b held_post3_2 vdd vss ser16to4_latch
Xheld_post3_3 word14 load3 load3_b held_post3_3 vdd vss ser16to4_latch
Xpick_post3 word2_b word6_b held_post3_2 held_post3_3 a3 a3_b b3 b3_b raw_post3 vdd vss ser16to4_mux
Xsign_post3 raw_post3 post_neg post_neg_b lane_post3 vdd vss ser16to4_polarity
Xretime_post3 lane_post3 ck90 dpost3 dpost3_b vdd vss ser16to4_retimer size=1

.ends ser16to4
