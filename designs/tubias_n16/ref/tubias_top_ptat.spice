.subckt tubias_top_ptat VDD VSS VREF VDDC VSSC INP INN OUT
xXREF VDD VSS IREF tubias_ptat
xXTOP VDD VSS IREF VREF VDDC VSSC INP INN OUT tubias_top
.ends tubias_top_ptat
