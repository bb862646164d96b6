.subckt channel vhv e1 e2 vdd bias
Xhb vhv e1 e2 sink gp1 gp2 gn1 gn2 hbridge
xDAC vdd bias diode dac
.ends channel

.subckt hbridge vhv e1 e2 sink gp1 gp2 gn1 gn2
* high side
XMHS1 e1 gp1 vhv vhv sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=5 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
XMHS2 e2 gp2 vhv vhv sky130_fd_pr__pfet_g5v0d10v5 L = 0.5 W = 5 nf = 1
* low side
XMLS1 e1 gn1 sink 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=1 ; to the sink node
xmls2 E2 GN2 SINK GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=1 $ same, upper case
.ends

.SUBCKT dac vdd bias out
.subckt unit vdd bias out params: w=1
XMSRC mid bias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W={w} nf=1
XMSW out sel mid vdd
+ sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XRSEL sel 0 vdd sky130_fd_pr__res_xhigh_po_0p35 L=5
.ends unit
xu1 vdd bias out unit w=1
xu2 vdd bias out unit params: w=2
.ENDS dac
