* giabo_sink: filtered NMOS output pair fed from the unfiltered bank gate

.subckt giabo_sink VDD VSS VPR VCN VCP FAST FAST_B OFF KICK IN1 IN2 RN

* feed, two bank units at 10 uA, cascoded against supply
* Its cascode is the bank's 12/0.5 um finger, so the feed mirror sits at the bank reference's drain voltage.
xpf pf VPR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=11 nf=2 ad=6.96 as=6.96 pd=49.2 ps=49.2
xpfc vnr VCP pf VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.6 ps=49.2

* reference diode, two units of 12/3.5, cascoded like the outputs
xnr nrc vnr nrs VSS sky130_fd_pr__nfet_01v8 w=24 l=3.5 nf=2 ad=6.96 as=6.96 pd=49.2 ps=49.2
xnrr1 nrs nrm VSS sky130_fd_pr__res_high_po w=1.41 l=26
xnrr2 nrm VSS VSS sky130_fd_pr__res_high_po w=1.41 l=26
xnrc vnr VCN nrc VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2

* RC filter, 287 kOhm and 25 pF of MIM plus 3 pF of gates
xrf1 vnr f1 VSS sky130_fd_pr__res_high_po w=0.35 l=27.8
xrf2 f1 f2 VSS sky130_fd_pr__res_high_po w=0.35 l=27.8
xrf3 f2 f3 VSS sky130_fd_pr__res_high_po w=0.35 l=27.8
xrf4 f3 f4 VSS sky130_fd_pr__res_high_po w=0.35 l=27.8
xrf5 f4 f5 VSS sky130_fd_pr__res_high_po w=0.35 l=27.8
xrf6 f5 f6 VSS sky130_fd_pr__res_high_po w=0.35 l=27.8
xrf7 f6 f7 VSS sky130_fd_pr__res_high_po w=0.35 l=27.8
xrf8 f7 f8 VSS sky130_fd_pr__res_high_po w=0.35 l=27.8
xrf9 f8 f9 VSS sky130_fd_pr__res_high_po w=0.35 l=27.8
xrf10 f9 vnf VSS sky130_fd_pr__res_high_po w=0.35 l=27.8
* MIM returned to VSS, the rail of this mirror
xcf1 vnf VSS sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xcf2 vnf VSS sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xcf3 vnf VSS sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xcf4 vnf VSS sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* filter bypass, wide enough that the filtered gate tracks the slewing reference
xbp vnf FAST_B vnr VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xbn vnf FAST vnr VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference gate pulled down while off or kicked
* No pull sits on vnf itself, since the bypass is held on while off or kicked and vnf follows vnr.
xor vnr OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xork vnr KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* outputs, four units each (168 um2)
* They run at gm/id near 16, so 6.3 kOhm of degeneration (gm R about 2) cuts their channel noise.
xo1 c1 vnf s1 VSS sky130_fd_pr__nfet_01v8 w=48 l=3.5 nf=4 ad=13.9 as=13.9 pd=98.3 ps=98.3
xo2 c2 vnf s2 VSS sky130_fd_pr__nfet_01v8 w=48 l=3.5 nf=4 ad=13.9 as=13.9 pd=98.3 ps=98.3
xor1 s1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=26
xor2 s2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=26
xoc1 IN1 VCN c1 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
xoc2 IN2 VCN c2 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3

* cascode line held to VSS
* A step on one pin reaches the shared cascode gates through the cascode's gate-drain
* capacitance. The line's small diode alone let 0.5 V on IN1 move 1 fC into IN2.
xcc VCN VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* 1:1 replica on the filtered gate, always conducting
xorn crn vnf srn VSS sky130_fd_pr__nfet_01v8 w=48 l=3.5 nf=4 ad=13.9 as=13.9 pd=98.3 ps=98.3
xorr srn VSS VSS sky130_fd_pr__res_high_po w=1.41 l=26
xornc RN vcnr crn VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3

* replica cascode line, 400 kOhm and 2 pF from vcn
* The replica drain steps by up to 0.6 V when the test pin takes it, and through the
* shared line that step moved IN1 and IN2 by several percent.
xri1 VCN ri1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xri2 ri1 ri2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xri3 ri2 ri3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xri4 ri3 vcnr VSS sky130_fd_pr__res_high_po w=0.35 l=100
xci vcnr VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* wire load estimates
cwpf pf VSS 5f
cwvnr vnr VSS 30f
cwnrc nrc VSS 5f
cwvnf vnf VSS 60f
cwc1 c1 VSS 10f
cwc2 c2 VSS 10f
cwcrn crn VSS 10f
cwnrs nrs VSS 5f
cws1 s1 VSS 5f
cws2 s2 VSS 5f
cwsrn srn VSS 5f
cwvcnr vcnr VSS 10f
.ends giabo_sink
