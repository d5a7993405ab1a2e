* test stand-in for the bootstrap: BST follows ON
.subckt bootstrap ON VIN BST VDD VSS
eboost  BST     VSS     ON      VSS     1
.ends bootstrap
