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
