* ----------------------------------------------------------------------------
* vco_core.sp   NMOS cross-coupled pair with cascoded PMOS feeds
* ----------------------------------------------------------------------------
* The coil is DC grounded, so the pair reaches it through blocking capacitors
* and each drain gets its own PMOS source. Each NMOS gate is AC-coupled to the
* opposite side and DC-tied to its own drain, so the pair is a diode at DC and
* cannot latch. The gates take the opposite side from the coil, not from the
* drain: below the band the coil shorts it, which leaves no gain for the
* relaxation mode that the blocking capacitors and the gate coupling would
* otherwise make.

.subckt vco_core open_p open_n ibias enable vdd vss

* ---- input mirror ------------------------------------------------------------
xnref   ibias   ibias  vss   vss sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  $ 50 uA in, long for matching
xnmir   mirror  ibias  nsw   vss sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  $ 50 uA to the feed replica
xnsw    nsw     enable vss   vss sg13_lv_nmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xncmir  cascode_raw ibias ncsw vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ 12.5 uA to the cascode bias
xncsw   ncsw    enable vss   vss sg13_lv_nmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- feed replica ------------------------------------------------------------
* A 1/21 copy of a feed under a 1/21 copy of its cascode. The replica's
* gate is taken below its cascode, so the source runs at the feeds' drain
* voltage and the copy holds over the supply range.
xpref   ref_mid mirror       vdd     vdd sg13_lv_pmos w=16u l=0.5u  ng=4 as=3.12p ad=3.12p ps=18.24u pd=18.24u
xpcref  mirror  cascode_gate ref_mid ref_mid sg13_lv_pmos w=2.26u l=0.13u ng=1 as=0.65p ad=0.65p ps=4.48u pd=4.48u
xpoff   mirror  enable       vdd     vdd sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ parks the feeds off

* ---- cascode bias --------------------------------------------------------------
* A copy of the cascode at its density under 18 kohm puts the feed sources'
* drains 0.22 V below the supply at every corner. A plain diode tracked the
* cascode's gate voltage too loosely and left the feeds at the edge of
* saturation at fast. Disabled, the cascode gate is parked at ground, so it
* has only 0.3 V to rise on enable.
xrcgen  vdd         cascode_top vss rppd w=0.5u l=34u
xpcgen  cascode_raw cascode_raw cascode_top cascode_top sg13_lv_pmos w=0.56u l=0.13u ng=1 as=0.16p ad=0.16p ps=1.62u pd=1.62u
xncoff  cascode_raw enable_b    vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpeninv enable_b    enable      vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xneninv enable_b    enable      vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- gate filters ----------------------------------------------------------------
* Each gate sits on a capacitor to the supply behind about 470 and 620 kohm,
* corners near 25 and 50 kHz with the feeds' 3.6 pF of gate. The feed gate
* moves the frequency by up to 800 MHz/V through the amplitude at fast, so
* its noise must be filtered well below the loop band. The mirror's 50 uA
* slews the feed gate's 14 pF in about 0.2 us on enable.
xrfeed  mirror      feed_gate    vss rppd w=0.5u l=900u
xcfeed1 feed_gate   vdd          cap_cmim w=58u l=58u                    $ 5 pF
xcfeed2 feed_gate   vdd          cap_cmim w=58u l=58u
xrcasc  cascode_raw cascode_gate vss rppd w=0.5u l=1200u
xccasc  cascode_gate vdd         cap_cmim w=58u l=58u                    $ 5 pF

* ---- start-up bypass ---------------------------------------------------------------
* For about 0.9 us after enable the switches short both resistors, so the
* gates settle in about 0.5 us rather than tens of microseconds, then the
* delayed enable turns them off.
xrdelay enable      delayed      vss rppd w=0.5u l=500u                  $ 260 kohm
xcdelay delayed     vss          cap_cmim w=58u l=58u                    $ 5 pF
xpinv1  delayed_b   delayed      vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xninv1  delayed_b   delayed      vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpinv2  bypass_b    delayed_b    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xninv2  bypass_b    delayed_b    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpbyf   mirror      bypass_b     feed_gate    vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.56p ad=2.72p ps=9.12u pd=17.36u  $ a gate halfway up the supply
xnbyf   mirror      delayed_b    feed_gate    vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.56p ad=2.72p ps=9.12u pd=17.36u  $ needs both switches
xnbyc   cascode_raw delayed_b    cascode_gate vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- cascoded feeds ------------------------------------------------------------------
* A short, wide source keeps its saturation over the whole swing, and the
* thin cascode puts only its own small drain on the tank. Its gate rides on
* the supply, so the ripple moves the cascode's drain capacitances against
* the tank, in proportion to its width (+39 MHz/V at 10 MHz at slow with
* 64 um, +28 with 48 um). Narrower cascodes ran out of headroom at slow.
* A cascode well held quiet removes the junction's share, but its body
* effect then puts the ripple across the source (-54 MHz/V at fast), so
* the well stays on the cascode's own source.
xpfp    mid_p   feed_gate    vdd   vdd   sg13_lv_pmos w=340u l=0.5u  ng=85 as=66.3p ad=66.3p ps=387.6u pd=387.6u  $ 1.06 mA, 0.30 V of least swing at slow
xpfn    mid_n   feed_gate    vdd   vdd   sg13_lv_pmos w=340u l=0.5u  ng=85 as=66.3p ad=66.3p ps=387.6u pd=387.6u
xpcp    drain_p cascode_gate mid_p mid_p sg13_lv_pmos w=48u l=0.13u ng=12 as=9.36p ad=9.36p ps=54.7u pd=54.7u  $ 0.30 V of least swing at slow
xpcn    drain_n cascode_gate mid_n mid_n sg13_lv_pmos w=48u l=0.13u ng=12 as=9.36p ad=9.36p ps=54.7u pd=54.7u

* ---- gate level shift ----------------------------------------------------------------
* 30 uA into the middle of each gate tie puts the drain about 0.3 V below
* the gate, so the feeds keep their headroom at the top of the swing. The
* middle of the tie sits between two swings of opposite phase and hardly
* moves, which keeps these sources saturated.
xpshp   tie_p   feed_gate vdd vdd sg13_lv_pmos w=9.6u l=0.5u ng=2 as=1.87p ad=1.87p ps=10.94u pd=10.94u
xpshn   tie_n   feed_gate vdd vdd sg13_lv_pmos w=9.6u l=0.5u ng=2 as=1.87p ad=1.87p ps=10.94u pd=10.94u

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
cw_feed    feed_gate vss 10f                                                          $ 100 um to both feeds

.ends vco_core
