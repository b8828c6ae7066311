* giabo oppoints: VDS and VDSAT of every analog MOSFET 60 us after a 1 us supply ramp
* Written by scripts/oppoints.py from the cells' files; run it again when a device changes.

.include ../cells/giabo.spice
.param vdd=1.8

* supply ramp and pins, inputs through 1 kOhm with 1 ns edges
vvdd vdd 0 pwl(0 0 1u {vdd})
vvss vss 0 0
ven en_d 0 pwl(0 0 1u {vdd})
vtrst trst_d 0 0
vtck tck_d 0 0
vtdi tdi_d 0 0
vtld tld_d 0 0

.include harness.sp

.control
save i(vl1)
tran 20n 61u

* BSIM4 gives VDS and VDSAT of either polarity as magnitudes in normal operation
let vds = @m.xdut.xcore.xpu.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xdut.xcore.xpu.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let id = @m.xdut.xcore.xpu.msky130_fd_pr__pfet_01v8_lvt[id]
echo "oppoint xdut.xcore.xpu $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xpw.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xdut.xcore.xpw.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let id = @m.xdut.xcore.xpw.msky130_fd_pr__pfet_01v8_lvt[id]
echo "oppoint xdut.xcore.xpw $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xpwc.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xdut.xcore.xpwc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let id = @m.xdut.xcore.xpwc.msky130_fd_pr__pfet_01v8_lvt[id]
echo "oppoint xdut.xcore.xpwc $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xn1.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xn1.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xn1.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xn1 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xn2.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xn2.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xn2.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xn2 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xn2c.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xn2c.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xn2c.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xn2c $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xss.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xdut.xcore.xss.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let id = @m.xdut.xcore.xss.msky130_fd_pr__pfet_01v8_lvt[id]
echo "oppoint xdut.xcore.xss $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xw1.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xw1.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xw1.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xw1 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xw2.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xw2.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xw2.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xw2 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xw3.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xw3.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xw3.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xw3 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xw4.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xw4.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xw4.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xw4 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xw5.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xw5.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xw5.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xw5 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xw6.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xw6.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xw6.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xw6 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xw7.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xw7.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xw7.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xw7 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xw8.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xw8.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xw8.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xw8 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xw9.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xw9.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xw9.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xw9 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xw10.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xw10.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xw10.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xw10 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xw11.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xw11.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xw11.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xw11 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xw12.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xw12.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xw12.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xw12 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xw13.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xw13.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xw13.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xw13 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xw14.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xw14.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xw14.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xw14 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xw15.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xw15.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xw15.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xw15 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xw16.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xw16.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xw16.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xw16 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xw17.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xw17.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xw17.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xw17 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xw18.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xw18.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xw18.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xw18 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xw19.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xw19.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xw19.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xw19 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xw20.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xw20.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xw20.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xw20 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xw21.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xw21.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xw21.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xw21 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xw22.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xw22.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xw22.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xw22 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xw23.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xw23.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xw23.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xw23 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xw24.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xw24.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xw24.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xw24 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xi1.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xi1.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xi1.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xi1 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xi2.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xi2.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xi2.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xi2 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xi3.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xi3.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xi3.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xi3 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xi4.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xi4.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xi4.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xi4 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xi5.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xi5.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xi5.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xi5 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xi6.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xi6.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xi6.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xi6 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xi7.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xi7.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xi7.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xi7 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xi8.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xi8.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xi8.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xi8 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xcv1p.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xdut.xcore.xcv1p.msky130_fd_pr__pfet_01v8[vdsat]
let id = @m.xdut.xcore.xcv1p.msky130_fd_pr__pfet_01v8[id]
echo "oppoint xdut.xcore.xcv1p $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xcv1n.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xcv1n.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xcv1n.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xcv1n $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xcv2p.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xdut.xcore.xcv2p.msky130_fd_pr__pfet_01v8[vdsat]
let id = @m.xdut.xcore.xcv2p.msky130_fd_pr__pfet_01v8[id]
echo "oppoint xdut.xcore.xcv2p $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xcv2n.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xcv2n.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xcv2n.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xcv2n $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xde1.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xdut.xcore.xde1.msky130_fd_pr__pfet_01v8[vdsat]
let id = @m.xdut.xcore.xde1.msky130_fd_pr__pfet_01v8[id]
echo "oppoint xdut.xcore.xde1 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xdr.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xdut.xcore.xdr.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let id = @m.xdut.xcore.xdr.msky130_fd_pr__pfet_01v8_lvt[id]
echo "oppoint xdut.xcore.xdr $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xd1.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xd1.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xd1.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xd1 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xd2.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xd2.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xd2.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xd2 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xd3.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xd3.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xd3.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xd3 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xde2.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xdut.xcore.xde2.msky130_fd_pr__pfet_01v8[vdsat]
let id = @m.xdut.xcore.xde2.msky130_fd_pr__pfet_01v8[id]
echo "oppoint xdut.xcore.xde2 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xdh.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xdut.xcore.xdh.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let id = @m.xdut.xcore.xdh.msky130_fd_pr__pfet_01v8_lvt[id]
echo "oppoint xdut.xcore.xdh $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xdo.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xdo.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xdo.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xdo $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xdd.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xdd.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xdd.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xdd $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xsdp.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xdut.xcore.xsdp.msky130_fd_pr__pfet_01v8[vdsat]
let id = @m.xdut.xcore.xsdp.msky130_fd_pr__pfet_01v8[id]
echo "oppoint xdut.xcore.xsdp $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xsdn.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xsdn.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xsdn.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xsdn $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xta1.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xdut.xcore.xta1.msky130_fd_pr__pfet_01v8[vdsat]
let id = @m.xdut.xcore.xta1.msky130_fd_pr__pfet_01v8[id]
echo "oppoint xdut.xcore.xta1 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xta2.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xdut.xcore.xta2.msky130_fd_pr__pfet_01v8[vdsat]
let id = @m.xdut.xcore.xta2.msky130_fd_pr__pfet_01v8[id]
echo "oppoint xdut.xcore.xta2 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xta3.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xdut.xcore.xta3.msky130_fd_pr__pfet_01v8[vdsat]
let id = @m.xdut.xcore.xta3.msky130_fd_pr__pfet_01v8[id]
echo "oppoint xdut.xcore.xta3 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xtb1.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xtb1.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xtb1.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xtb1 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xtb2.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xtb2.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xtb2.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xtb2 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xtb3.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xtb3.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xtb3.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xtb3 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xga1.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xdut.xcore.xga1.msky130_fd_pr__pfet_01v8[vdsat]
let id = @m.xdut.xcore.xga1.msky130_fd_pr__pfet_01v8[id]
echo "oppoint xdut.xcore.xga1 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xga2.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xdut.xcore.xga2.msky130_fd_pr__pfet_01v8[vdsat]
let id = @m.xdut.xcore.xga2.msky130_fd_pr__pfet_01v8[id]
echo "oppoint xdut.xcore.xga2 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xgb1.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xgb1.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xgb1.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xgb1 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xgb2.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xgb2.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xgb2.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xgb2 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xtg.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xdut.xcore.xtg.msky130_fd_pr__pfet_01v8[vdsat]
let id = @m.xdut.xcore.xtg.msky130_fd_pr__pfet_01v8[id]
echo "oppoint xdut.xcore.xtg $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xtc.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xdut.xcore.xtc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let id = @m.xdut.xcore.xtc.msky130_fd_pr__pfet_01v8_lvt[id]
echo "oppoint xdut.xcore.xtc $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xtrs.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xtrs.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xtrs.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xtrs $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xtk.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xdut.xcore.xtk.msky130_fd_pr__pfet_01v8[vdsat]
let id = @m.xdut.xcore.xtk.msky130_fd_pr__pfet_01v8[id]
echo "oppoint xdut.xcore.xtk $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xfv1p.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xdut.xcore.xfv1p.msky130_fd_pr__pfet_01v8[vdsat]
let id = @m.xdut.xcore.xfv1p.msky130_fd_pr__pfet_01v8[id]
echo "oppoint xdut.xcore.xfv1p $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xfv1n.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xfv1n.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xfv1n.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xfv1n $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xfv2p.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xdut.xcore.xfv2p.msky130_fd_pr__pfet_01v8[vdsat]
let id = @m.xdut.xcore.xfv2p.msky130_fd_pr__pfet_01v8[id]
echo "oppoint xdut.xcore.xfv2p $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xfv2n.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xfv2n.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xfv2n.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xfv2n $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xfv3p.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xdut.xcore.xfv3p.msky130_fd_pr__pfet_01v8[vdsat]
let id = @m.xdut.xcore.xfv3p.msky130_fd_pr__pfet_01v8[id]
echo "oppoint xdut.xcore.xfv3p $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xfv3n.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xfv3n.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xfv3n.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xfv3n $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xkn1.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xkn1.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xkn1.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xkn1 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xkn2.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xkn2.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcore.xkn2.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcore.xkn2 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xkp1.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xdut.xcore.xkp1.msky130_fd_pr__pfet_01v8[vdsat]
let id = @m.xdut.xcore.xkp1.msky130_fd_pr__pfet_01v8[id]
echo "oppoint xdut.xcore.xkp1 $&vds $&vdsat $&id"
let vds = @m.xdut.xcore.xkp2.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xdut.xcore.xkp2.msky130_fd_pr__pfet_01v8[vdsat]
let id = @m.xdut.xcore.xkp2.msky130_fd_pr__pfet_01v8[id]
echo "oppoint xdut.xcore.xkp2 $&vds $&vdsat $&id"
let vds = @m.xdut.xcbias.xn1.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcbias.xn1.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcbias.xn1.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcbias.xn1 $&vds $&vdsat $&id"
let vds = @m.xdut.xcbias.xpd.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xdut.xcbias.xpd.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let id = @m.xdut.xcbias.xpd.msky130_fd_pr__pfet_01v8_lvt[id]
echo "oppoint xdut.xcbias.xpd $&vds $&vdsat $&id"
let vds = @m.xdut.xcbias.xpm.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xdut.xcbias.xpm.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let id = @m.xdut.xcbias.xpm.msky130_fd_pr__pfet_01v8_lvt[id]
echo "oppoint xdut.xcbias.xpm $&vds $&vdsat $&id"
let vds = @m.xdut.xcbias.xnd.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcbias.xnd.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcbias.xnd.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcbias.xnd $&vds $&vdsat $&id"
let vds = @m.xdut.xcbias.xnq.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcbias.xnq.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xcbias.xnq.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xcbias.xnq $&vds $&vdsat $&id"
let vds = @m.xdut.xcbias.xpq.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xdut.xcbias.xpq.msky130_fd_pr__pfet_01v8[vdsat]
let id = @m.xdut.xcbias.xpq.msky130_fd_pr__pfet_01v8[id]
echo "oppoint xdut.xcbias.xpq $&vds $&vdsat $&id"
let vds = @m.xdut.xbank.xnf.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xbank.xnf.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xbank.xnf.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xbank.xnf $&vds $&vdsat $&id"
let vds = @m.xdut.xbank.xnfc.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xbank.xnfc.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xbank.xnfc.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xbank.xnfc $&vds $&vdsat $&id"
let vds = @m.xdut.xbank.xpr.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xdut.xbank.xpr.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let id = @m.xdut.xbank.xpr.msky130_fd_pr__pfet_01v8_lvt[id]
echo "oppoint xdut.xbank.xpr $&vds $&vdsat $&id"
let vds = @m.xdut.xbank.xprc.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xdut.xbank.xprc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let id = @m.xdut.xbank.xprc.msky130_fd_pr__pfet_01v8_lvt[id]
echo "oppoint xdut.xbank.xprc $&vds $&vdsat $&id"
let vds = @m.xdut.xbank.xbp.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xdut.xbank.xbp.msky130_fd_pr__pfet_01v8[vdsat]
let id = @m.xdut.xbank.xbp.msky130_fd_pr__pfet_01v8[id]
echo "oppoint xdut.xbank.xbp $&vds $&vdsat $&id"
let vds = @m.xdut.xbank.xbn.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xbank.xbn.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xbank.xbn.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xbank.xbn $&vds $&vdsat $&id"
let vds = @m.xdut.xbank.xor.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xdut.xbank.xor.msky130_fd_pr__pfet_01v8[vdsat]
let id = @m.xdut.xbank.xor.msky130_fd_pr__pfet_01v8[id]
echo "oppoint xdut.xbank.xor $&vds $&vdsat $&id"
let vds = @m.xdut.xbank.xork.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xdut.xbank.xork.msky130_fd_pr__pfet_01v8[vdsat]
let id = @m.xdut.xbank.xork.msky130_fd_pr__pfet_01v8[id]
echo "oppoint xdut.xbank.xork $&vds $&vdsat $&id"
let vds = @m.xdut.xbank.xo1.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xdut.xbank.xo1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let id = @m.xdut.xbank.xo1.msky130_fd_pr__pfet_01v8_lvt[id]
echo "oppoint xdut.xbank.xo1 $&vds $&vdsat $&id"
let vds = @m.xdut.xbank.xo2.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xdut.xbank.xo2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let id = @m.xdut.xbank.xo2.msky130_fd_pr__pfet_01v8_lvt[id]
echo "oppoint xdut.xbank.xo2 $&vds $&vdsat $&id"
let vds = @m.xdut.xbank.xo3.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xdut.xbank.xo3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let id = @m.xdut.xbank.xo3.msky130_fd_pr__pfet_01v8_lvt[id]
echo "oppoint xdut.xbank.xo3 $&vds $&vdsat $&id"
let vds = @m.xdut.xbank.xo4.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xdut.xbank.xo4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let id = @m.xdut.xbank.xo4.msky130_fd_pr__pfet_01v8_lvt[id]
echo "oppoint xdut.xbank.xo4 $&vds $&vdsat $&id"
let vds = @m.xdut.xbank.xoc1.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xdut.xbank.xoc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let id = @m.xdut.xbank.xoc1.msky130_fd_pr__pfet_01v8_lvt[id]
echo "oppoint xdut.xbank.xoc1 $&vds $&vdsat $&id"
let vds = @m.xdut.xbank.xoc2.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xdut.xbank.xoc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let id = @m.xdut.xbank.xoc2.msky130_fd_pr__pfet_01v8_lvt[id]
echo "oppoint xdut.xbank.xoc2 $&vds $&vdsat $&id"
let vds = @m.xdut.xbank.xoc3.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xdut.xbank.xoc3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let id = @m.xdut.xbank.xoc3.msky130_fd_pr__pfet_01v8_lvt[id]
echo "oppoint xdut.xbank.xoc3 $&vds $&vdsat $&id"
let vds = @m.xdut.xbank.xoc4.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xdut.xbank.xoc4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let id = @m.xdut.xbank.xoc4.msky130_fd_pr__pfet_01v8_lvt[id]
echo "oppoint xdut.xbank.xoc4 $&vds $&vdsat $&id"
let vds = @m.xdut.xbank.xorp.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xdut.xbank.xorp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let id = @m.xdut.xbank.xorp.msky130_fd_pr__pfet_01v8_lvt[id]
echo "oppoint xdut.xbank.xorp $&vds $&vdsat $&id"
let vds = @m.xdut.xbank.xorpc.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xdut.xbank.xorpc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let id = @m.xdut.xbank.xorpc.msky130_fd_pr__pfet_01v8_lvt[id]
echo "oppoint xdut.xbank.xorpc $&vds $&vdsat $&id"
let vds = @m.xdut.xsink.xpf.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xdut.xsink.xpf.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let id = @m.xdut.xsink.xpf.msky130_fd_pr__pfet_01v8_lvt[id]
echo "oppoint xdut.xsink.xpf $&vds $&vdsat $&id"
let vds = @m.xdut.xsink.xpfc.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat = @m.xdut.xsink.xpfc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let id = @m.xdut.xsink.xpfc.msky130_fd_pr__pfet_01v8_lvt[id]
echo "oppoint xdut.xsink.xpfc $&vds $&vdsat $&id"
let vds = @m.xdut.xsink.xnr.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xsink.xnr.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xsink.xnr.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xsink.xnr $&vds $&vdsat $&id"
let vds = @m.xdut.xsink.xnrc.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xsink.xnrc.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xsink.xnrc.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xsink.xnrc $&vds $&vdsat $&id"
let vds = @m.xdut.xsink.xbp.msky130_fd_pr__pfet_01v8[vds]
let vdsat = @m.xdut.xsink.xbp.msky130_fd_pr__pfet_01v8[vdsat]
let id = @m.xdut.xsink.xbp.msky130_fd_pr__pfet_01v8[id]
echo "oppoint xdut.xsink.xbp $&vds $&vdsat $&id"
let vds = @m.xdut.xsink.xbn.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xsink.xbn.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xsink.xbn.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xsink.xbn $&vds $&vdsat $&id"
let vds = @m.xdut.xsink.xor.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xsink.xor.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xsink.xor.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xsink.xor $&vds $&vdsat $&id"
let vds = @m.xdut.xsink.xork.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xsink.xork.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xsink.xork.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xsink.xork $&vds $&vdsat $&id"
let vds = @m.xdut.xsink.xo1.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xsink.xo1.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xsink.xo1.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xsink.xo1 $&vds $&vdsat $&id"
let vds = @m.xdut.xsink.xo2.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xsink.xo2.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xsink.xo2.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xsink.xo2 $&vds $&vdsat $&id"
let vds = @m.xdut.xsink.xoc1.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xsink.xoc1.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xsink.xoc1.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xsink.xoc1 $&vds $&vdsat $&id"
let vds = @m.xdut.xsink.xoc2.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xsink.xoc2.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xsink.xoc2.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xsink.xoc2 $&vds $&vdsat $&id"
let vds = @m.xdut.xsink.xorn.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xsink.xorn.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xsink.xorn.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xsink.xorn $&vds $&vdsat $&id"
let vds = @m.xdut.xsink.xornc.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xsink.xornc.msky130_fd_pr__nfet_01v8[vdsat]
let id = @m.xdut.xsink.xornc.msky130_fd_pr__nfet_01v8[id]
echo "oppoint xdut.xsink.xornc $&vds $&vdsat $&id"
echo "devices = 116"
.endc
.end
