* pintrel transmitter lane

.subckt tx_lane vdd vss ck0 ck90 ck180 ck270 iref rst
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 clk_div
+ main0 main1 main2 main3 main4 pre0 pre1 pre2 post0 post1 post2 post3 pre_neg post_neg
+ dcc0_0 dcc0_1 dcc0_2 dcc0_3 dcc0_4 dcc0_5 dcc1_0 dcc1_1 dcc1_2 dcc1_3 dcc1_4 dcc1_5
+ dcc2_0 dcc2_1 dcc2_2 dcc2_3 dcc2_4 dcc2_5 dcc3_0 dcc3_1 dcc3_2 dcc3_3 dcc3_4 dcc3_5
+ ds_sel0 ds_sel1 ds_chop ds_strobe ds_out txp txn

* quarter-rate clocks
Xclock0 ck0 cko0 dcc0_0 dcc0_1 dcc0_2 dcc0_3 dcc0_4 dcc0_5 vdd vss clk_buf
Xclock1 ck90 cko90 dcc1_0 dcc1_1 dcc1_2 dcc1_3 dcc1_4 dcc1_5 vdd vss clk_buf
Xclock2 ck180 cko180 dcc2_0 dcc2_1 dcc2_2 dcc2_3 dcc2_4 dcc2_5 vdd vss clk_buf
Xclock3 ck270 cko270 dcc3_0 dcc3_1 dcc3_2 dcc3_3 dcc3_4 dcc3_5 vdd vss clk_buf

* duty sensor on the clocks at the main serialiser's inputs
Xsense cko0 cko90 cko180 cko270 ds_sel0 ds_sel1 ds_chop ds_strobe ds_out vdd vss duty_sensor

* 16:4 with main, pre and post copies
Xser16 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 cko0 cko90 cko180 cko270
+ rst pre_neg post_neg clk_div
+ dmain0 dmain0_b dmain1 dmain1_b dmain2 dmain2_b dmain3 dmain3_b
+ dpre0 dpre0_b dpre1 dpre1_b dpre2 dpre2_b dpre3 dpre3_b
+ dpost0 dpost0_b dpost1 dpost1_b dpost2 dpost2_b dpost3 dpost3_b vdd vss ser16to4

* 4:1 serialisers
Xsermain dmain0 dmain0_b dmain1 dmain1_b dmain2 dmain2_b dmain3 dmain3_b
+ cko0 cko90 cko180 cko270 vbs mainp mainn vdd vss ser4to1 size=2
Xserpre dpre0 dpre0_b dpre1 dpre1_b dpre2 dpre2_b dpre3 dpre3_b
+ cko0 cko90 cko180 cko270 vbs prep pren vdd vss ser4to1 size=1
Xserpost dpost0 dpost0_b dpost1 dpost1_b dpost2 dpost2_b dpost3 dpost3_b
+ cko0 cko90 cko180 cko270 vbs postp postn vdd vss ser4to1 size=1

* bias, driver and pads
Xbias iref vbn vbs vdd vss bias
Xdriver mainp mainn prep pren postp postn main0 main1 main2 main3 main4 pre0 pre1 pre2
+ post0 post1 post2 post3 vbn txp txn vdd vss tx_driver
Xpadp txp vdd vss tx_pad
Xpadn txn vdd vss tx_pad

.ends tx_lane
