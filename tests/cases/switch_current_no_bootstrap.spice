* switch_current_no_bootstrap.spice  the stand-ins without the bootstrap cell
* b7's cell draws drv0, drv128 and drv255 from its VDD and ref0, ref128 and
* ref255 from its VREFP in the windows of codes 0, 128 and 255. S0 draws top0
* to top255 and the input bus bus0 to bus255 from VDD, and the residue network
* res0 to res255 from its VDD and vcm0 to vcm255 from VCM. Every other cell
* draws nothing. Steps are 10 ps wide at the window edges.
.subckt bpswitch_128 D EN BST VIN VREFP PLATE VDD VSS
idrv VDD VSS pwl(0 0 225.99n 0 226n {drv0} 426n {drv0} 426.01n {drv128} 626n {drv128} 626.01n {drv255})
iref VREFP VSS pwl(0 0 225.99n 0 226n {ref0} 426n {ref0} 426.01n {ref128} 626n {ref128} 626.01n {ref255})
rplate PLATE VSS 1meg
.ends bpswitch_128
.subckt bpswitch_64 D EN BST VIN VREFP PLATE VDD VSS
rplate PLATE VSS 1meg
.ends bpswitch_64
.subckt bpswitch_32 D EN BST VIN VREFP PLATE VDD VSS
rplate PLATE VSS 1meg
.ends bpswitch_32
.subckt bpswitch_16 D EN BST VIN VREFP PLATE VDD VSS
rplate PLATE VSS 1meg
.ends bpswitch_16
.subckt bpswitch_8 D EN BST VIN VREFP PLATE VDD VSS
rplate PLATE VSS 1meg
.ends bpswitch_8
.subckt bpswitch_4 D EN BST VIN VREFP PLATE VDD VSS
rplate PLATE VSS 1meg
.ends bpswitch_4
.subckt bpswitch_2 D EN BST VIN VREFP PLATE VDD VSS
rplate PLATE VSS 1meg
.ends bpswitch_2
.subckt bpswitch_1 D EN BST VIN VREFP PLATE VDD VSS
rplate PLATE VSS 1meg
.ends bpswitch_1
.subckt topswitch ON TOP VCM VDD VSS
itop VDD VSS pwl(0 0 225.99n 0 226n {top0} 426n {top0} 426.01n {top128} 626n {top128} 626.01n {top255})
rtop TOP VCM 1meg
.ends topswitch
.subckt residue CLK RST_N NS_EN SHARE TOP A B VCM VDD VSS
ires VDD VSS pwl(0 0 225.99n 0 226n {res0} 426n {res0} 426.01n {res128} 626n {res128} 626.01n {res255})
ivcm VCM VSS pwl(0 0 225.99n 0 226n {vcm0} 426n {vcm0} 426.01n {vcm128} 626n {vcm128} 626.01n {vcm255})
ra A VCM 1meg
rb B VCM 1meg
.ends residue
.subckt cdac TOP CR_A CR_B BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPT VSS
ctop TOP VSS 1p
.ends cdac
