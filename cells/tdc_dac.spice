.subckt tdc_dac iref trim0 trim1 trim2 trim3 i1 i2 vdd vss
* REFERENCE
* The mirror gates hang on the cascode drain, so the reference units sit
* at the same low drain voltage as every output unit.
XMR1 ref_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 18 units share 1 uA: 55.6 nA a unit, so the drawn lines' code-8 LSB sits near 25 ps; 8 um2 so the small bits hold the code monotonic under mismatch
XMR2 ref_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3 ref_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4 ref_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR5 ref_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR6 ref_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR7 ref_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR8 ref_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR9 ref_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR10 ref_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR11 ref_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR12 ref_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR13 ref_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR14 ref_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR15 ref_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR16 ref_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR17 ref_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR18 ref_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC iref vcas ref_d vdd sky130_fd_pr__pfet_01v8 W=0.5 L=1 m=18 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; cascode unit, shared by every leg so the gate-source voltages match

* CASCODE BIAS
* vcas is a diode-connected cascode replica above a long drop device, so
* every mirror unit sees that drop and the body effect of its cascode is matched.
* The copy feeding vnbias has no cascode, so a dead vcas still starts the bias.
XMQC1 vnbias iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; two units, 111 nA
XMQC2 vnbias iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQN1 vnbias vnbias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQN2 vcas vnbias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQD1 rep_m vcas vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; drops about 270 mV at ss, -20 C, which each mirror unit copies
XMQD2 rep_d vcas rep_m vdd sky130_fd_pr__pfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQR vcas vcas rep_d vdd sky130_fd_pr__pfet_01v8 W=0.5 L=1 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* START LINE CURRENT
XMA1 i1_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 0.50 uA
XMA2 i1_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA3 i1_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA4 i1_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA5 i1_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA6 i1_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA7 i1_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA8 i1_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA9 i1_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAC i1 vcas i1_d vdd sky130_fd_pr__pfet_01v8 W=0.5 L=1 m=9 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCAP1 vss i1 vss vss sky130_fd_pr__nfet_01v8 W=5 L=5 m=9 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; start bias decoupling, 1.7 pF in inversion, so a conversion moves tau1 by under 1.2 ps along the line

* STOP LINE BASE CURRENT
XMB1 i2_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 0.50 uA, so that the search lands on codes 2 to 12 over the supply and temperature crossings
XMB2 i2_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 i2_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4 i2_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB5 i2_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB6 i2_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB7 i2_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB8 i2_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB9 i2_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBC i2 vcas i2_d vdd sky130_fd_pr__pfet_01v8 W=0.5 L=1 m=9 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TRIM BITS
* 55.6 nA a code, so the sixteen codes span 0.50 uA to 1.33 uA, the stop-line
* current that the drawn lines need over process, supply and temperature.
XMT3U1 bit3_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 444 nA
XMT3U2 bit3_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3U3 bit3_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3U4 bit3_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3U5 bit3_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3U6 bit3_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3U7 bit3_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3U8 bit3_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3C bit3_s vcas bit3_d vdd sky130_fd_pr__pfet_01v8 W=0.5 L=1 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT2U1 bit2_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 222 nA
XMT2U2 bit2_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2U3 bit2_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2U4 bit2_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2C bit2_s vcas bit2_d vdd sky130_fd_pr__pfet_01v8 W=0.5 L=1 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT1U1 bit1_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 111 nA
XMT1U2 bit1_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1C bit1_s vcas bit1_d vdd sky130_fd_pr__pfet_01v8 W=0.5 L=1 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT0U1 bit0_d iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 56 nA
XMT0C bit0_s vcas bit0_d vdd sky130_fd_pr__pfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* STEERING
* A cleared bit is dumped to vss rather than switched off, so its source
* and cascode stay settled.
XMS3P i2 trim3_b bit3_s vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; long to keep the charge kick small
XMS3N bit3_s trim3_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2P i2 trim2_b bit2_s vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2N bit2_s trim2_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1P i2 trim1_b bit1_s vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1N bit1_s trim1_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS0P i2 trim0_b bit0_s vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS0N bit0_s trim0_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT BUFFERS
XMI3P trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1P trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI0P trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI0N trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOAD ESTIMATE
* Dropped once the cell is drawn. iref and vcas run to every leg.
CWIREF iref vss 5f
CWVCAS vcas vss 3f
CWVNBIAS vnbias vss 1f
CWREPM rep_m vss 0.2f
CWREPD rep_d vss 0.5f
CWREFD ref_d vss 1f
CWI1D i1_d vss 1f
CWI2D i2_d vss 1f
CWBIT3D bit3_d vss 0.5f
CWBIT3S bit3_s vss 0.5f
CWTRIM3B trim3_b vss 0.5f
CWBIT2D bit2_d vss 0.5f
CWBIT2S bit2_s vss 0.5f
CWTRIM2B trim2_b vss 0.5f
CWBIT1D bit1_d vss 0.5f
CWBIT1S bit1_s vss 0.5f
CWTRIM1B trim1_b vss 0.5f
CWBIT0D bit0_d vss 0.5f
CWBIT0S bit0_s vss 0.5f
CWTRIM0B trim0_b vss 0.5f
.ends tdc_dac
