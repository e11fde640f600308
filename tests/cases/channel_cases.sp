* channels with known answers for the channel bench, ports inp inn outp outn

* straight through
.subckt case_through inp inn outp outn
vp inp outp 0
vn inn outn 0
.ends case_through

* matched 6.02 dB pi pad a side (a voltage ratio of exactly 2)
.subckt case_attenuator inp inn outp outn
rp1 inp 0 150
rp2 inp outp 37.5
rp3 outp 0 150
rn1 inn 0 150
rn2 inn outn 37.5
rn3 outn 0 150
.ends case_attenuator

* lossless 50 ohm lines of 1 ns
.subckt case_delay inp inn outp outn
tp inp 0 outp 0 z0=50 td=1n rel=10
tn inn 0 outn 0 z0=50 td=1n rel=10
.ends case_delay

* 50 ohm in series and 0.6 pF to ground a side: S21 = (2/3) / (1 + j 2 pi f 20 ps)
.subckt case_lowpass inp inn outp outn
rp inp outp 50
cp outp 0 0.6p
rn inn outn 50
cn outn 0 0.6p
.ends case_lowpass

* lossless coupled pair, quarter wave at 12.5 GHz: odd mode 50 ohm a side, even mode 100 ohm
* Sdd21 = -j, |Scc21| = 2 / (z + 1/z) = 0.8 with z = 2, and no conversion
* The three lines close a loop that is lossless at dc, so 1 mohm keeps the matrix regular.
.subckt case_coupled_even100 inp inn outp outn
tp inp 0 outp 0 z0=100 td=20p rel=10
tn inn 0 outn 0 z0=100 td=20p rel=10
rc inp c 1m
tc c inn outp outn z0=200 td=20p rel=10
.ends case_coupled_even100

* the same with the modes swapped: even mode 50 ohm, odd mode 25 ohm
.subckt case_coupled_odd25 inp inn outp outn
tp inp 0 outp 0 z0=50 td=20p rel=10
tn inn 0 outn 0 z0=50 td=20p rel=10
rc inp c 1m
tc c inn outp outn z0=100 td=20p rel=10
.ends case_coupled_odd25

* uncoupled 50 ohm lines with a 10 ps skew, 45 degrees at 12.5 GHz: |Scd21| = sin(22.5 deg)
.subckt case_skew_p inp inn outp outn
tp inp 0 outp 0 z0=50 td=110p rel=10
tn inn 0 outn 0 z0=50 td=100p rel=10
.ends case_skew_p

* the same skew on the other line
.subckt case_skew_n inp inn outp outn
tp inp 0 outp 0 z0=50 td=100p rel=10
tn inn 0 outn 0 z0=50 td=110p rel=10
.ends case_skew_n
