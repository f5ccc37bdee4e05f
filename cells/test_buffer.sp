* Virtual-ground test buffer

.subckt test_buffer bus pin test_en test_en_b vdd vss
* Power switch
xheader vsw test_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ regular Vt at 0.35 um, so the off header blocks the leaky lvt devices

* Bias reference
xpull pbias test_en vsw vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the mirror gates off a floating node while test_en is low
xref pbias pbias vsw vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, because a pfet_01v8 diode drops 1.3 V at sf and starves the resistor at 1.62 V
xrbias pbias nbias vss sky130_fd_pr__res_high_po_0p35 l=1050 $ about 1 uA at 1.8 V
xenable nbias test_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Input stage
xtail tail pbias vsw vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with xref
xinm mirror out tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, because a 0.5 V input on pfet_01v8 leaves the tail no headroom at 1.62 V
xinp first bus tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as xinm
xmd mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion holds the mirror at 0.40 to 0.45 V, so the input pair stays saturated at a 0.2 V input at fs
xmo first mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Output stage
xsource out pbias vsw vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 8 times xref
xsink out first vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=1 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 $ 14 times the W/L of xmo, so its gate rests near the mirror voltage

* Miller compensation
xrzero first zero vss sky130_fd_pr__res_high_po_0p35 l=8 $ about 8 kohm, near 1/gm of xsink, cancels the right-half-plane zero
xcomp zero out sky130_fd_pr__cap_mim_m3_1 w=34 l=34 $ 2.3 pF holds unity gain near 0.5 MHz, under a third of the output pole with 12 pF on the pin

* Output gate
xgaten out test_en pin vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the nfet carries the 0.2 to 0.5 V range
xgatep out test_en_b pin vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends test_buffer
