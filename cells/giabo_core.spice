* giabo_core: beta-multiplier core with start-up, supply detect and bypass timer

.subckt giabo_core VDD VDDS VSS VGN VGNI VGP VCN VCQ OFF OFF_B KICK KICK_B FAST FAST_B
+ TR_B0 TR_B1 TR_B2 TR_B3 TR_B4 TR_B5 TR_B6 TR_B7 TR_B8 TR_B9
+ TC_B0 TC_B1 TC_B2 TC_B3 TC_B4 TC_B5 TC_B6 TC_B7

* beta multiplier, K = 4, L = 2 um
* unit PMOS diode, gm/id about 10 at 10 uA (moderate inversion)
xpu VGP VGP su VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3
* A copy of the tap switch, always on, so that both branches drop the same on-resistance. It has
* the same gate (VSS), source (VDD), body and current as the selected tap, so the switch's change
* with supply and temperature cancels in the loop, which sees only the strips between.
xcs1 sm VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xcs2 su VSS sm VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2

* Rs, a fixed part and 79 segments with a tap selector, 10 kOhm at the untrimmed tap 37.
* One tap conducts at every code, through a row and a column switch whose gates the logic
* pulls to VSS. Segments are sized for 0.9 % of Rs a step: the core's current goes as Rs to
* about the -1.35, so a step stays below 1.5 % of the output at the low-Rs end.
* tap array, typed out by scripts/trim_taps.py
* fixed part, 12 strips from tap 0 to ns
xrf1 t0 f1 VDD sky130_fd_pr__res_high_po w=5.73 l=9.55
xrf2 f1 f2 VDD sky130_fd_pr__res_high_po w=5.73 l=9.55
xrf3 f2 f3 VDD sky130_fd_pr__res_high_po w=5.73 l=9.55
xrf4 f3 f4 VDD sky130_fd_pr__res_high_po w=5.73 l=9.55
xrf5 f4 f5 VDD sky130_fd_pr__res_high_po w=5.73 l=9.55
xrf6 f5 f6 VDD sky130_fd_pr__res_high_po w=5.73 l=9.55
xrf7 f6 f7 VDD sky130_fd_pr__res_high_po w=5.73 l=9.55
xrf8 f7 f8 VDD sky130_fd_pr__res_high_po w=5.73 l=9.55
xrf9 f8 f9 VDD sky130_fd_pr__res_high_po w=5.73 l=9.55
xrf10 f9 f10 VDD sky130_fd_pr__res_high_po w=5.73 l=9.55
xrf11 f10 f11 VDD sky130_fd_pr__res_high_po w=5.73 l=9.55
xrf12 f11 ns VDD sky130_fd_pr__res_high_po w=5.73 l=9.55
* segments, two strips each, tap k to tap k+1 adds 0.9 % of Rs at tap k
xrt0a t1 t0 VDD sky130_fd_pr__res_high_po w=5.73 l=1.06
xrt0b t1 t0 VDD sky130_fd_pr__res_high_po w=5.73 l=1.06
xrt1a t2 t1 VDD sky130_fd_pr__res_high_po w=5.73 l=1.08
xrt1b t2 t1 VDD sky130_fd_pr__res_high_po w=5.73 l=1.08
xrt2a t3 t2 VDD sky130_fd_pr__res_high_po w=5.73 l=1.1
xrt2b t3 t2 VDD sky130_fd_pr__res_high_po w=5.73 l=1.1
xrt3a t4 t3 VDD sky130_fd_pr__res_high_po w=5.73 l=1.12
xrt3b t4 t3 VDD sky130_fd_pr__res_high_po w=5.73 l=1.12
xrt4a t5 t4 VDD sky130_fd_pr__res_high_po w=5.73 l=1.14
xrt4b t5 t4 VDD sky130_fd_pr__res_high_po w=5.73 l=1.14
xrt5a t6 t5 VDD sky130_fd_pr__res_high_po w=5.73 l=1.16
xrt5b t6 t5 VDD sky130_fd_pr__res_high_po w=5.73 l=1.16
xrt6a t7 t6 VDD sky130_fd_pr__res_high_po w=5.73 l=1.19
xrt6b t7 t6 VDD sky130_fd_pr__res_high_po w=5.73 l=1.19
xrt7a t8 t7 VDD sky130_fd_pr__res_high_po w=5.73 l=1.21
xrt7b t8 t7 VDD sky130_fd_pr__res_high_po w=5.73 l=1.21
xrt8a t9 t8 VDD sky130_fd_pr__res_high_po w=5.73 l=1.23
xrt8b t9 t8 VDD sky130_fd_pr__res_high_po w=5.73 l=1.23
xrt9a t10 t9 VDD sky130_fd_pr__res_high_po w=5.73 l=1.25
xrt9b t10 t9 VDD sky130_fd_pr__res_high_po w=5.73 l=1.25
xrt10a t11 t10 VDD sky130_fd_pr__res_high_po w=5.73 l=1.28
xrt10b t11 t10 VDD sky130_fd_pr__res_high_po w=5.73 l=1.28
xrt11a t12 t11 VDD sky130_fd_pr__res_high_po w=5.73 l=1.3
xrt11b t12 t11 VDD sky130_fd_pr__res_high_po w=5.73 l=1.3
xrt12a t13 t12 VDD sky130_fd_pr__res_high_po w=5.73 l=1.32
xrt12b t13 t12 VDD sky130_fd_pr__res_high_po w=5.73 l=1.32
xrt13a t14 t13 VDD sky130_fd_pr__res_high_po w=5.73 l=1.35
xrt13b t14 t13 VDD sky130_fd_pr__res_high_po w=5.73 l=1.35
xrt14a t15 t14 VDD sky130_fd_pr__res_high_po w=5.73 l=1.37
xrt14b t15 t14 VDD sky130_fd_pr__res_high_po w=5.73 l=1.37
xrt15a t16 t15 VDD sky130_fd_pr__res_high_po w=5.73 l=1.39
xrt15b t16 t15 VDD sky130_fd_pr__res_high_po w=5.73 l=1.39
xrt16a t17 t16 VDD sky130_fd_pr__res_high_po w=5.73 l=1.42
xrt16b t17 t16 VDD sky130_fd_pr__res_high_po w=5.73 l=1.42
xrt17a t18 t17 VDD sky130_fd_pr__res_high_po w=5.73 l=1.44
xrt17b t18 t17 VDD sky130_fd_pr__res_high_po w=5.73 l=1.44
xrt18a t19 t18 VDD sky130_fd_pr__res_high_po w=5.73 l=1.47
xrt18b t19 t18 VDD sky130_fd_pr__res_high_po w=5.73 l=1.47
xrt19a t20 t19 VDD sky130_fd_pr__res_high_po w=5.73 l=1.49
xrt19b t20 t19 VDD sky130_fd_pr__res_high_po w=5.73 l=1.49
xrt20a t21 t20 VDD sky130_fd_pr__res_high_po w=5.73 l=1.52
xrt20b t21 t20 VDD sky130_fd_pr__res_high_po w=5.73 l=1.52
xrt21a t22 t21 VDD sky130_fd_pr__res_high_po w=5.73 l=1.54
xrt21b t22 t21 VDD sky130_fd_pr__res_high_po w=5.73 l=1.54
xrt22a t23 t22 VDD sky130_fd_pr__res_high_po w=5.73 l=1.57
xrt22b t23 t22 VDD sky130_fd_pr__res_high_po w=5.73 l=1.57
xrt23a t24 t23 VDD sky130_fd_pr__res_high_po w=5.73 l=1.59
xrt23b t24 t23 VDD sky130_fd_pr__res_high_po w=5.73 l=1.59
xrt24a t25 t24 VDD sky130_fd_pr__res_high_po w=5.73 l=1.62
xrt24b t25 t24 VDD sky130_fd_pr__res_high_po w=5.73 l=1.62
xrt25a t26 t25 VDD sky130_fd_pr__res_high_po w=5.73 l=1.64
xrt25b t26 t25 VDD sky130_fd_pr__res_high_po w=5.73 l=1.64
xrt26a t27 t26 VDD sky130_fd_pr__res_high_po w=5.73 l=1.67
xrt26b t27 t26 VDD sky130_fd_pr__res_high_po w=5.73 l=1.67
xrt27a t28 t27 VDD sky130_fd_pr__res_high_po w=5.73 l=1.7
xrt27b t28 t27 VDD sky130_fd_pr__res_high_po w=5.73 l=1.7
xrt28a t29 t28 VDD sky130_fd_pr__res_high_po w=5.73 l=1.72
xrt28b t29 t28 VDD sky130_fd_pr__res_high_po w=5.73 l=1.72
xrt29a t30 t29 VDD sky130_fd_pr__res_high_po w=5.73 l=1.75
xrt29b t30 t29 VDD sky130_fd_pr__res_high_po w=5.73 l=1.75
xrt30a t31 t30 VDD sky130_fd_pr__res_high_po w=5.73 l=1.78
xrt30b t31 t30 VDD sky130_fd_pr__res_high_po w=5.73 l=1.78
xrt31a t32 t31 VDD sky130_fd_pr__res_high_po w=5.73 l=1.81
xrt31b t32 t31 VDD sky130_fd_pr__res_high_po w=5.73 l=1.81
xrt32a t33 t32 VDD sky130_fd_pr__res_high_po w=5.73 l=1.83
xrt32b t33 t32 VDD sky130_fd_pr__res_high_po w=5.73 l=1.83
xrt33a t34 t33 VDD sky130_fd_pr__res_high_po w=5.73 l=1.86
xrt33b t34 t33 VDD sky130_fd_pr__res_high_po w=5.73 l=1.86
xrt34a t35 t34 VDD sky130_fd_pr__res_high_po w=5.73 l=1.89
xrt34b t35 t34 VDD sky130_fd_pr__res_high_po w=5.73 l=1.89
xrt35a t36 t35 VDD sky130_fd_pr__res_high_po w=5.73 l=1.92
xrt35b t36 t35 VDD sky130_fd_pr__res_high_po w=5.73 l=1.92
xrt36a t37 t36 VDD sky130_fd_pr__res_high_po w=5.73 l=1.95
xrt36b t37 t36 VDD sky130_fd_pr__res_high_po w=5.73 l=1.95
xrt37a t38 t37 VDD sky130_fd_pr__res_high_po w=5.73 l=1.98
xrt37b t38 t37 VDD sky130_fd_pr__res_high_po w=5.73 l=1.98
xrt38a t39 t38 VDD sky130_fd_pr__res_high_po w=5.73 l=2.01
xrt38b t39 t38 VDD sky130_fd_pr__res_high_po w=5.73 l=2.01
xrt39a t40 t39 VDD sky130_fd_pr__res_high_po w=5.73 l=2.04
xrt39b t40 t39 VDD sky130_fd_pr__res_high_po w=5.73 l=2.04
xrt40a t41 t40 VDD sky130_fd_pr__res_high_po w=5.73 l=2.07
xrt40b t41 t40 VDD sky130_fd_pr__res_high_po w=5.73 l=2.07
xrt41a t42 t41 VDD sky130_fd_pr__res_high_po w=5.73 l=2.1
xrt41b t42 t41 VDD sky130_fd_pr__res_high_po w=5.73 l=2.1
xrt42a t43 t42 VDD sky130_fd_pr__res_high_po w=5.73 l=2.13
xrt42b t43 t42 VDD sky130_fd_pr__res_high_po w=5.73 l=2.13
xrt43a t44 t43 VDD sky130_fd_pr__res_high_po w=5.73 l=2.16
xrt43b t44 t43 VDD sky130_fd_pr__res_high_po w=5.73 l=2.16
xrt44a t45 t44 VDD sky130_fd_pr__res_high_po w=5.73 l=2.19
xrt44b t45 t44 VDD sky130_fd_pr__res_high_po w=5.73 l=2.19
xrt45a t46 t45 VDD sky130_fd_pr__res_high_po w=5.73 l=2.22
xrt45b t46 t45 VDD sky130_fd_pr__res_high_po w=5.73 l=2.22
xrt46a t47 t46 VDD sky130_fd_pr__res_high_po w=5.73 l=2.25
xrt46b t47 t46 VDD sky130_fd_pr__res_high_po w=5.73 l=2.25
xrt47a t48 t47 VDD sky130_fd_pr__res_high_po w=5.73 l=2.28
xrt47b t48 t47 VDD sky130_fd_pr__res_high_po w=5.73 l=2.28
xrt48a t49 t48 VDD sky130_fd_pr__res_high_po w=5.73 l=2.31
xrt48b t49 t48 VDD sky130_fd_pr__res_high_po w=5.73 l=2.31
xrt49a t50 t49 VDD sky130_fd_pr__res_high_po w=5.73 l=2.35
xrt49b t50 t49 VDD sky130_fd_pr__res_high_po w=5.73 l=2.35
xrt50a t51 t50 VDD sky130_fd_pr__res_high_po w=5.73 l=2.38
xrt50b t51 t50 VDD sky130_fd_pr__res_high_po w=5.73 l=2.38
xrt51a t52 t51 VDD sky130_fd_pr__res_high_po w=5.73 l=2.41
xrt51b t52 t51 VDD sky130_fd_pr__res_high_po w=5.73 l=2.41
xrt52a t53 t52 VDD sky130_fd_pr__res_high_po w=5.73 l=2.45
xrt52b t53 t52 VDD sky130_fd_pr__res_high_po w=5.73 l=2.45
xrt53a t54 t53 VDD sky130_fd_pr__res_high_po w=5.73 l=2.48
xrt53b t54 t53 VDD sky130_fd_pr__res_high_po w=5.73 l=2.48
xrt54a t55 t54 VDD sky130_fd_pr__res_high_po w=5.73 l=2.51
xrt54b t55 t54 VDD sky130_fd_pr__res_high_po w=5.73 l=2.51
xrt55a t56 t55 VDD sky130_fd_pr__res_high_po w=5.73 l=2.55
xrt55b t56 t55 VDD sky130_fd_pr__res_high_po w=5.73 l=2.55
xrt56a t57 t56 VDD sky130_fd_pr__res_high_po w=5.73 l=2.58
xrt56b t57 t56 VDD sky130_fd_pr__res_high_po w=5.73 l=2.58
xrt57a t58 t57 VDD sky130_fd_pr__res_high_po w=5.73 l=2.62
xrt57b t58 t57 VDD sky130_fd_pr__res_high_po w=5.73 l=2.62
xrt58a t59 t58 VDD sky130_fd_pr__res_high_po w=5.73 l=2.65
xrt58b t59 t58 VDD sky130_fd_pr__res_high_po w=5.73 l=2.65
xrt59a t60 t59 VDD sky130_fd_pr__res_high_po w=5.73 l=2.69
xrt59b t60 t59 VDD sky130_fd_pr__res_high_po w=5.73 l=2.69
xrt60a t61 t60 VDD sky130_fd_pr__res_high_po w=5.73 l=2.72
xrt60b t61 t60 VDD sky130_fd_pr__res_high_po w=5.73 l=2.72
xrt61a t62 t61 VDD sky130_fd_pr__res_high_po w=5.73 l=2.76
xrt61b t62 t61 VDD sky130_fd_pr__res_high_po w=5.73 l=2.76
xrt62a t63 t62 VDD sky130_fd_pr__res_high_po w=5.73 l=2.79
xrt62b t63 t62 VDD sky130_fd_pr__res_high_po w=5.73 l=2.79
xrt63a t64 t63 VDD sky130_fd_pr__res_high_po w=5.73 l=2.83
xrt63b t64 t63 VDD sky130_fd_pr__res_high_po w=5.73 l=2.83
xrt64a t65 t64 VDD sky130_fd_pr__res_high_po w=5.73 l=2.87
xrt64b t65 t64 VDD sky130_fd_pr__res_high_po w=5.73 l=2.87
xrt65a t66 t65 VDD sky130_fd_pr__res_high_po w=5.73 l=2.91
xrt65b t66 t65 VDD sky130_fd_pr__res_high_po w=5.73 l=2.91
xrt66a t67 t66 VDD sky130_fd_pr__res_high_po w=5.73 l=2.94
xrt66b t67 t66 VDD sky130_fd_pr__res_high_po w=5.73 l=2.94
xrt67a t68 t67 VDD sky130_fd_pr__res_high_po w=5.73 l=2.98
xrt67b t68 t67 VDD sky130_fd_pr__res_high_po w=5.73 l=2.98
xrt68a t69 t68 VDD sky130_fd_pr__res_high_po w=5.73 l=3.02
xrt68b t69 t68 VDD sky130_fd_pr__res_high_po w=5.73 l=3.02
xrt69a t70 t69 VDD sky130_fd_pr__res_high_po w=5.73 l=3.06
xrt69b t70 t69 VDD sky130_fd_pr__res_high_po w=5.73 l=3.06
xrt70a t71 t70 VDD sky130_fd_pr__res_high_po w=5.73 l=3.1
xrt70b t71 t70 VDD sky130_fd_pr__res_high_po w=5.73 l=3.1
xrt71a t72 t71 VDD sky130_fd_pr__res_high_po w=5.73 l=3.14
xrt71b t72 t71 VDD sky130_fd_pr__res_high_po w=5.73 l=3.14
xrt72a t73 t72 VDD sky130_fd_pr__res_high_po w=5.73 l=3.18
xrt72b t73 t72 VDD sky130_fd_pr__res_high_po w=5.73 l=3.18
xrt73a t74 t73 VDD sky130_fd_pr__res_high_po w=5.73 l=3.22
xrt73b t74 t73 VDD sky130_fd_pr__res_high_po w=5.73 l=3.22
xrt74a t75 t74 VDD sky130_fd_pr__res_high_po w=5.73 l=3.26
xrt74b t75 t74 VDD sky130_fd_pr__res_high_po w=5.73 l=3.26
xrt75a t76 t75 VDD sky130_fd_pr__res_high_po w=5.73 l=3.3
xrt75b t76 t75 VDD sky130_fd_pr__res_high_po w=5.73 l=3.3
xrt76a t77 t76 VDD sky130_fd_pr__res_high_po w=5.73 l=3.34
xrt76b t77 t76 VDD sky130_fd_pr__res_high_po w=5.73 l=3.34
xrt77a t78 t77 VDD sky130_fd_pr__res_high_po w=5.73 l=3.38
xrt77b t78 t77 VDD sky130_fd_pr__res_high_po w=5.73 l=3.38
xrt78a t79 t78 VDD sky130_fd_pr__res_high_po w=5.73 l=3.42
xrt78b t79 t78 VDD sky130_fd_pr__res_high_po w=5.73 l=3.42
* tap switches, a row device and a column device in series from VDD, high VT for low leakage
* At 16/0.15 um the pair drops about 0.4 kOhm, 4 % of Rs, which xcs1 and xcs2 cancel in the loop.
xsr0 m0 TR_B0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc0 t0 TC_B0 m0 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr1 m1 TR_B0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc1 t1 TC_B1 m1 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr2 m2 TR_B0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc2 t2 TC_B2 m2 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr3 m3 TR_B0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc3 t3 TC_B3 m3 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr4 m4 TR_B0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc4 t4 TC_B4 m4 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr5 m5 TR_B0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc5 t5 TC_B5 m5 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr6 m6 TR_B0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc6 t6 TC_B6 m6 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr7 m7 TR_B0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc7 t7 TC_B7 m7 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr8 m8 TR_B1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc8 t8 TC_B0 m8 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr9 m9 TR_B1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc9 t9 TC_B1 m9 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr10 m10 TR_B1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc10 t10 TC_B2 m10 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr11 m11 TR_B1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc11 t11 TC_B3 m11 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr12 m12 TR_B1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc12 t12 TC_B4 m12 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr13 m13 TR_B1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc13 t13 TC_B5 m13 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr14 m14 TR_B1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc14 t14 TC_B6 m14 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr15 m15 TR_B1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc15 t15 TC_B7 m15 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr16 m16 TR_B2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc16 t16 TC_B0 m16 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr17 m17 TR_B2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc17 t17 TC_B1 m17 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr18 m18 TR_B2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc18 t18 TC_B2 m18 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr19 m19 TR_B2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc19 t19 TC_B3 m19 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr20 m20 TR_B2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc20 t20 TC_B4 m20 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr21 m21 TR_B2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc21 t21 TC_B5 m21 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr22 m22 TR_B2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc22 t22 TC_B6 m22 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr23 m23 TR_B2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc23 t23 TC_B7 m23 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr24 m24 TR_B3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc24 t24 TC_B0 m24 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr25 m25 TR_B3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc25 t25 TC_B1 m25 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr26 m26 TR_B3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc26 t26 TC_B2 m26 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr27 m27 TR_B3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc27 t27 TC_B3 m27 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr28 m28 TR_B3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc28 t28 TC_B4 m28 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr29 m29 TR_B3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc29 t29 TC_B5 m29 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr30 m30 TR_B3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc30 t30 TC_B6 m30 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr31 m31 TR_B3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc31 t31 TC_B7 m31 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr32 m32 TR_B4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc32 t32 TC_B0 m32 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr33 m33 TR_B4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc33 t33 TC_B1 m33 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr34 m34 TR_B4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc34 t34 TC_B2 m34 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr35 m35 TR_B4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc35 t35 TC_B3 m35 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr36 m36 TR_B4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc36 t36 TC_B4 m36 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr37 m37 TR_B4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc37 t37 TC_B5 m37 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr38 m38 TR_B4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc38 t38 TC_B6 m38 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr39 m39 TR_B4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc39 t39 TC_B7 m39 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr40 m40 TR_B5 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc40 t40 TC_B0 m40 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr41 m41 TR_B5 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc41 t41 TC_B1 m41 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr42 m42 TR_B5 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc42 t42 TC_B2 m42 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr43 m43 TR_B5 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc43 t43 TC_B3 m43 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr44 m44 TR_B5 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc44 t44 TC_B4 m44 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr45 m45 TR_B5 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc45 t45 TC_B5 m45 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr46 m46 TR_B5 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc46 t46 TC_B6 m46 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr47 m47 TR_B5 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc47 t47 TC_B7 m47 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr48 m48 TR_B6 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc48 t48 TC_B0 m48 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr49 m49 TR_B6 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc49 t49 TC_B1 m49 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr50 m50 TR_B6 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc50 t50 TC_B2 m50 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr51 m51 TR_B6 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc51 t51 TC_B3 m51 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr52 m52 TR_B6 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc52 t52 TC_B4 m52 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr53 m53 TR_B6 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc53 t53 TC_B5 m53 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr54 m54 TR_B6 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc54 t54 TC_B6 m54 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr55 m55 TR_B6 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc55 t55 TC_B7 m55 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr56 m56 TR_B7 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc56 t56 TC_B0 m56 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr57 m57 TR_B7 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc57 t57 TC_B1 m57 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr58 m58 TR_B7 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc58 t58 TC_B2 m58 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr59 m59 TR_B7 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc59 t59 TC_B3 m59 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr60 m60 TR_B7 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc60 t60 TC_B4 m60 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr61 m61 TR_B7 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc61 t61 TC_B5 m61 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr62 m62 TR_B7 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc62 t62 TC_B6 m62 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr63 m63 TR_B7 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc63 t63 TC_B7 m63 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr64 m64 TR_B8 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc64 t64 TC_B0 m64 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr65 m65 TR_B8 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc65 t65 TC_B1 m65 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr66 m66 TR_B8 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc66 t66 TC_B2 m66 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr67 m67 TR_B8 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc67 t67 TC_B3 m67 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr68 m68 TR_B8 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc68 t68 TC_B4 m68 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr69 m69 TR_B8 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc69 t69 TC_B5 m69 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr70 m70 TR_B8 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc70 t70 TC_B6 m70 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr71 m71 TR_B8 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc71 t71 TC_B7 m71 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr72 m72 TR_B9 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc72 t72 TC_B0 m72 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr73 m73 TR_B9 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc73 t73 TC_B1 m73 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr74 m74 TR_B9 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc74 t74 TC_B2 m74 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr75 m75 TR_B9 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc75 t75 TC_B3 m75 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr76 m76 TR_B9 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc76 t76 TC_B4 m76 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr77 m77 TR_B9 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc77 t77 TC_B5 m77 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr78 m78 TR_B9 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc78 t78 TC_B6 m78 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr79 m79 TR_B9 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc79 t79 TC_B7 m79 VDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
* end of tap array

* wide PMOS in its own well, tied to its source
xpw dw VGP ns ns sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=16 ad=37.1 as=37.1 pd=265 ps=265
* Its cascode has a line of its own, vcq. On the bank's line vcp it left xpw or itself out of
* saturation at 1.62 V, ff and 110 C, whatever its size.
xpwc VGN VCQ dw ns sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
* NMOS pair, degenerated to gm R of about 2 against flicker
xn1 VGN VGN s1 VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xr1 s1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=30
xn2 d2 VGNI s2 VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xr2 s2 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=30
xn2c VGP VCN d2 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2

* Every start-up device runs from VDDS, which the top level ties to VDD. The sense and the supply
* detect stay on. While the loop does not conduct, or the supply is below the detect level, the
* timer is held reset, so FAST stays high and the injectors stay armed. A dip that stops the loop
* or takes the supply below that level therefore ends with a whole bypass, as a start does.
* Logic devices here are 1 um long: at 0.15 um three of them leaked 0.4 uA at fast_hot.
* Devices that must ratio are repeated at one size. In this kit narrow devices of different
* widths do not ratio in weak inversion (at slow_cold a 0.5/2 um PFET carried as much as a 4/2 um one).

* start-up sense, a 1/16 copy against a weak chain of 24 x 0.5/20 um (about 0.1 uA at tt)
* W = 0.42 um at L = 20 um has no operating point at ss, and the kit has no longer bin.
xss sense VGP VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xw1 sense VDDS w1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw2 w1 VDDS w2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw3 w2 VDDS w3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw4 w3 VDDS w4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw5 w4 VDDS w5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw6 w5 VDDS w6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw7 w6 VDDS w7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw8 w7 VDDS w8 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw9 w8 VDDS w9 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw10 w9 VDDS w10 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw11 w10 VDDS w11 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw12 w11 VDDS w12 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw13 w12 VDDS w13 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw14 w13 VDDS w14 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw15 w14 VDDS w15 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw16 w15 VDDS w16 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw17 w16 VDDS w17 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw18 w17 VDDS w18 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw19 w18 VDDS w19 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw20 w19 VDDS w20 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw21 w20 VDDS w21 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw22 w21 VDDS w22 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw23 w22 VDDS w23 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw24 w23 VDDS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Below about 1.2 V the chain carries almost nothing, and at fast_hot the leakage of a stopped loop
* through xss read as running. xlr has the length of xss, eight times its width and its gate at
* VDDS, so its leakage, mirrored four times, holds the sense low at every supply until the loop
* carries a few percent of its current.
xlr ln VDDS VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* mirror at the inverters' size
xln ln ln VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlm1 sense ln VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlm2 sense ln VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlm3 sense ln VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlm4 sense ln VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* injector on the PMOS gate line, only while the bypass runs and never while off or kicked
* It pulls vgp rather than pushing vgn, because the cascode line vcn is a copy from vgp.
xi1 VGP sense_b i1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2 i1 FAST i2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3 i2 OFF_B i3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi4 i3 KICK_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* At zero current vcq rests about 0.4 V below VDD and holds the wide branch's cascode off, so it is pulled too.
xi5 VCQ sense_b i5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi6 i5 FAST i6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi7 i6 OFF_B i7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi8 i7 KICK_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* loop conducts
xcv1p sense_b sense VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcv1n sense_b sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcv2p cond sense_b VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcv2n cond sense_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Supply detect, always on: two copies of the loop current into two stacked NMOS diodes against
* one copy. The stack takes the pair only above the detect level, and dc then falls.
* copies of 0.42/8 um, about 57 nA each at tt, so the detect draws under 0.25 uA
xdr1 da VGP VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdr2 da VGP VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Diodes of 0.42/5 um put the level at 1.25 to 1.43 V over five corners. Longer ones raise it and
* narrow its spread, because the core current is highest where the thresholds are lowest.
xd1 da da db VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2 db db VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3 dc db VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdh dc VGP VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* While the loop carries only leakage, four copies of xdh with their gates at VDDS outweigh the
* pair, so sd stays low until the loop conducts. At the loop's current they are negligible.
xdl1 dc VDDS VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdl2 dc VDDS VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdl3 dc VDDS VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdl4 dc VDDS VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* dc held low while off, so the inverter draws nothing when powered down
xdo dc OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsdp sd dc VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsdn sd dc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* timer reset while off, kicked, while the loop does not conduct or below the detect level,
* NAND of OFF_B, KICK_B, cond and sd
xta1 tr OFF_B VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xta2 tr KICK_B VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xta3 tr cond VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xta4 tr sd VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtb1 tr OFF_B ta VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtb2 ta KICK_B tb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtb3 tb cond tc VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtb4 tc sd VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* timer charge only while the supply is detected and the loop conducts, NAND of sd and cond
xga1 go_b sd VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xga2 go_b cond VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgb1 go_b sd ga VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgb2 ga cond VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* bypass timer, 0.5 uA into 6 pF for about 8 us, tracking the slew of the filtered gates
xtg tg go_b VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtc vt VGP tg VDDS sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xct1 vt VSS sky130_fd_pr__cap_mim_m3_1 w=26.9 l=26.9
xct2 vt VSS sky130_fd_pr__cap_mim_m3_1 w=26.9 l=26.9
xct3 vt VSS sky130_fd_pr__cap_mim_m3_1 w=26.9 l=26.9
xct4 vt VSS sky130_fd_pr__cap_mim_m3_1 w=26.9 l=26.9
xtrs vt tr VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* keeper, so a run-out timer holds at VDDS; xtrs overrides it on a reset
xtk vt vtb VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfv1p vtb vt VDDS VDDS sky130_fd_pr__pfet_01v8 w=1.26 l=1 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfv1n vtb vt VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfv2p FAST_B vtb VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfv2n FAST_B vtb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfv3p FAST FAST_B VDDS VDDS sky130_fd_pr__pfet_01v8 w=1.68 l=1 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xfv3n FAST FAST_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* loop held at zero current while off or kicked, 0.5 um long for low leakage into the loop
xkn1 VGN OFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkn2 VGN KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp1 VGP OFF_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp2 VGP KICK_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends giabo_core
