* ----------------------------------------------------------------------------
* vco_core.sp   NMOS cross-coupled pair with split PMOS tail
* ----------------------------------------------------------------------------
* The coil is DC grounded, so the pair reaches it through blocking capacitors
* and each drain gets its own PMOS source. Each NMOS gate is AC-coupled to the
* opposite side and DC-tied to its own drain, so the pair is a diode at DC and
* cannot latch. The gates take the opposite side from the coil, not from the
* drain: below the band the coil shorts it, which leaves no gain for the
* relaxation mode that the blocking capacitors and the gate coupling would
* otherwise make.

.subckt vco_core open_p open_n ibias enable vdd vss

* ---- bias mirror -------------------------------------------------------------
xnref   ibias ibias vss   vss sg13_lv_nmos w=16u l=4u   ng=2  as=5.44p ad=3.04p ps=33.36u pd=16.76u  $ 50 uA in, long for matching
xnmir   pmir  ibias nsw   vss sg13_lv_nmos w=16u l=4u   ng=2  as=5.44p ad=3.04p ps=33.36u pd=16.76u  $ long, because its drain follows the supply
xnsw    nsw   enable vss  vss sg13_lv_nmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ off when disabled
xpdio   pmir  pmir  vdd   vdd sg13_lv_pmos w=8u  l=1u   ng=4  as=1.56p ad=1.56p ps=9.12u pd=9.12u    $ 1/20 of a tail half
xpoff   pmir  enable vdd  vdd sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ parks the tail gate at vdd

* ---- tail gate filter ------------------------------------------------------
* 5 kohm against 0.6 pF and the feeds' 3 pF of gate put the corner near
* 9 MHz. A larger resistor slowed the tail on enable past 100 ns.
xrtail  pmir  ptail vss rppd w=0.5u l=9.4u
xctail  ptail vdd cap_cmim w=20u l=20u

* ---- split tail ------------------------------------------------------------
* Near the top of the swing the feeds' gate charge couples each drain to
* ptail, which rides on the supply. This is most of the pushing left at the
* slow corner. Shorter feeds push less but have less output resistance,
* which turns the supply into amplitude and, through the varactors, into
* frequency at the typical and fast corners.
xptp    drain_p ptail vdd vdd sg13_lv_pmos w=160u l=1u ng=40 as=31.2p ad=31.2p ps=182.4u pd=182.4u  $ 1.0 mA, long for output resistance
xptn    drain_n ptail vdd vdd sg13_lv_pmos w=160u l=1u ng=40 as=31.2p ad=31.2p ps=182.4u pd=182.4u

* ---- gate level shift ------------------------------------------------------
* 30 uA into the middle of each gate tie puts the drain about 0.3 V below
* the gate, so the feeds keep their headroom at the top of the swing. The
* middle of the tie sits between two swings of opposite phase and hardly
* moves, which keeps these sources saturated. Fed at the gate itself they
* ran into triode at each peak at the slow corner.
xpshp   tie_p   ptail vdd vdd sg13_lv_pmos w=4.8u l=1u ng=2 as=0.91p ad=0.82p ps=6.76u pd=5.88u
xpshn   tie_n   ptail vdd vdd sg13_lv_pmos w=4.8u l=1u ng=2 as=0.91p ad=0.82p ps=6.76u pd=5.88u

* ---- cross-coupled pair ----------------------------------------------------
xpairp  drain_p gate_p vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ gm 3x the start-up need
xpairn  drain_n gate_n vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xccp    open_n  gate_p cap_cmim w=12u l=12u                                                   $ 0.22 pF, 5x the gate
xccn    open_p  gate_n cap_cmim w=12u l=12u
xrgp1   gate_p  tie_p   vss rppd w=0.5u l=20u                                                 $ 21 kohm DC tie in halves
xrgp2   tie_p   drain_p vss rppd w=0.5u l=20u
xrgn1   gate_n  tie_n   vss rppd w=0.5u l=20u
xrgn2   tie_n   drain_n vss rppd w=0.5u l=20u

* ---- DC blocking to the coil -----------------------------------------------
* 10 pF carries the full tank current. It takes 0.3 nH off the coil's 2.9 nH.
* Two devices a side, because a MIM device is at most 75 um on a side.
xcblkp1 drain_p open_p cap_cmim w=58u l=58u
xcblkp2 drain_p open_p cap_cmim w=58u l=58u
xcblkn1 drain_n open_n cap_cmim w=58u l=58u
xcblkn2 drain_n open_n cap_cmim w=58u l=58u

* ---- wire loads ------------------------------------------------------------
cw_drain_p drain_p vss 5f                                                             $ 50 um
cw_drain_n drain_n vss 5f
cw_cblk_p  open_p  vss 100f                                                           $ bottom plate of the 10 pF
cw_cblk_n  open_n  vss 100f

.ends vco_core
