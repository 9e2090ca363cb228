.include rf_bitcell.spice
.include rf_bitline.spice
.include rf_sense.spice

.subckt rf_column RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RBL WBL WBLB PRE_N WDE D VREF VBN VCN SAE_F SAE_L SAL Q VDD VSS

* cells
xc0 WBL WBLB WWL0 RBL RWL0 VDD VSS rf_bitcell
xc1 WBL WBLB WWL1 RBL RWL1 VDD VSS rf_bitcell
xc2 WBL WBLB WWL2 RBL RWL2 VDD VSS rf_bitcell
xc3 WBL WBLB WWL3 RBL RWL3 VDD VSS rf_bitcell
xc4 WBL WBLB WWL4 RBL RWL4 VDD VSS rf_bitcell
xc5 WBL WBLB WWL5 RBL RWL5 VDD VSS rf_bitcell
xc6 WBL WBLB WWL6 RBL RWL6 VDD VSS rf_bitcell
xc7 WBL WBLB WWL7 RBL RWL7 VDD VSS rf_bitcell
xc8 WBL WBLB WWL8 RBL RWL8 VDD VSS rf_bitcell
xc9 WBL WBLB WWL9 RBL RWL9 VDD VSS rf_bitcell
xc10 WBL WBLB WWL10 RBL RWL10 VDD VSS rf_bitcell
xc11 WBL WBLB WWL11 RBL RWL11 VDD VSS rf_bitcell
xc12 WBL WBLB WWL12 RBL RWL12 VDD VSS rf_bitcell
xc13 WBL WBLB WWL13 RBL RWL13 VDD VSS rf_bitcell
xc14 WBL WBLB WWL14 RBL RWL14 VDD VSS rf_bitcell
xc15 WBL WBLB WWL15 RBL RWL15 VDD VSS rf_bitcell

* precharge, write driver and sense
xbl RBL WBL WBLB PRE_N WDE D VDD VSS rf_bitline
xsa RBL VREF VBN VCN SAE_F SAE_L SAL Q VDD VSS rf_sense

.ends rf_column
