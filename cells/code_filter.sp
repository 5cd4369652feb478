* ----------------------------------------------------------------------------
* code_filter.sp   RC filters on the tap switches' code lines
* ----------------------------------------------------------------------------
* The register drives each code line from the logic's supply. An on switch
* turns the ripple on its gate into a change of its on-resistance, about
* 1 MHz/V a line at band 12, so each line gets its own 100 kohm in front of
* the switch's gate. A shared filtered rail was not used: each band change
* would draw the gate charge of the lines that turn on from it and move the
* lines already on during the count.

.subckt code_filter
+ code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6 code_in7 code_in8 code_in9 code_in10 code_in11
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 vss

* ---- line filters ------------------------------------------------------------
* With the on switch's 0.9 pF of gate, the corner is near 1.8 MHz and a
* band change settles in the 16 reference cycles before a count.
xrline0  code_in0  code0  vss rppd w=0.5u l=192u   $ 100 kohm
xrline1  code_in1  code1  vss rppd w=0.5u l=192u
xrline2  code_in2  code2  vss rppd w=0.5u l=192u
xrline3  code_in3  code3  vss rppd w=0.5u l=192u
xrline4  code_in4  code4  vss rppd w=0.5u l=192u
xrline5  code_in5  code5  vss rppd w=0.5u l=192u
xrline6  code_in6  code6  vss rppd w=0.5u l=192u
xrline7  code_in7  code7  vss rppd w=0.5u l=192u
xrline8  code_in8  code8  vss rppd w=0.5u l=192u
xrline9  code_in9  code9  vss rppd w=0.5u l=192u
xrline10 code_in10 code10 vss rppd w=0.5u l=192u
xrline11 code_in11 code11 vss rppd w=0.5u l=192u

.ends code_filter
