.subckt hurdl_afe vdd vss vagnd iin ithr en hold data trim6 trim5 trim4 trim3 trim2 trim1 trim0
Xbias vdd vss en vbn vbp bias
Xbiquad vdd vss vagnd en iin iout hold vbn vbp biquad
Xslicer vdd vss en hold iout ithr data vbn vbp slicer
Xtrim vdd vss en ithr iout trim6 trim5 trim4 trim3 trim2 trim1 trim0 vbn vbp trim_dac

* WIRE LOADS
Cw_vbn vbn vss 30f
Cw_vbp vbp vss 30f
Cw_iout iout vss 12f
Cw_ithr ithr vss 8f
Cw_en en vss 20f
Cw_hold hold vss 10f
Cw_trim6 trim6 vss 5f
Cw_trim5 trim5 vss 5f
Cw_trim4 trim4 vss 5f
Cw_trim3 trim3 vss 5f
Cw_trim2 trim2 vss 5f
Cw_trim1 trim1 vss 5f
Cw_trim0 trim0 vss 5f
.ends hurdl_afe
