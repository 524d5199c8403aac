* ----------------------------------------------------------------------------
* history_sources.spice  Logic of the history bench
* ----------------------------------------------------------------------------
* Written by scripts/history_sources.py from the sequencer's cycle counts.
* Do not edit by hand. The last visit ends at 3125.45 ns.
VSEL0      sel0_s 0 pwl(0.000n 0 65.450n 0 65.600n {vdd} 125.450n {vdd} 125.600n 0 1405.450n 0
+ 1405.600n {vdd} 1845.450n {vdd} 1845.600n 0 2345.450n 0 2345.600n {vdd} 2685.450n {vdd}
+ 2685.600n 0)
RSEL0      sel0_s sel0 50
VSEL1      sel1_s 0 pwl(0.000n 0)
RSEL1      sel1_s sel1 50
VSEL2      sel2_s 0 pwl(0.000n 0)
RSEL2      sel2_s sel2 50
VSEL3      sel3_s 0 pwl(0.000n 0 145.450n 0 145.600n {vdd} 205.450n {vdd} 205.600n 0 885.450n 0
+ 885.600n {vdd} 1325.450n {vdd} 1325.600n 0 1925.450n 0 1925.600n {vdd} 2265.450n {vdd}
+ 2265.600n 0)
RSEL3      sel3_s sel3 50
VSEL4      sel4_s 0 pwl(0.000n 0)
RSEL4      sel4_s sel4 50
VSEL5      sel5_s 0 pwl(0.000n 0)
RSEL5      sel5_s sel5 50
VSEL6      sel6_s 0 pwl(0.000n 0)
RSEL6      sel6_s sel6 50
VSEL7      sel7_s 0 pwl(0.000n 0 225.450n 0 225.600n {vdd} 285.450n {vdd} 285.600n 0 365.450n 0
+ 365.600n {vdd} 805.450n {vdd} 805.600n 0 2765.450n 0 2765.600n {vdd} 3105.450n {vdd}
+ 3105.600n 0)
RSEL7      sel7_s sel7 50
VSENSE0    sense0_s 0 pwl(0.000n 0 1345.450n 0 1345.600n {vdd} 1385.450n {vdd} 1385.600n 0
+ 2285.450n 0 2285.600n {vdd} 2325.450n {vdd} 2325.600n 0)
RSENSE0    sense0_s sense0 50
VSENSE1    sense1_s 0 pwl(0.000n 0)
RSENSE1    sense1_s sense1 50
VSENSE2    sense2_s 0 pwl(0.000n 0)
RSENSE2    sense2_s sense2 50
VSENSE3    sense3_s 0 pwl(0.000n 0 825.450n 0 825.600n {vdd} 865.450n {vdd} 865.600n 0
+ 1865.450n 0 1865.600n {vdd} 1905.450n {vdd} 1905.600n 0)
RSENSE3    sense3_s sense3 50
VSENSE4    sense4_s 0 pwl(0.000n 0)
RSENSE4    sense4_s sense4 50
VSENSE5    sense5_s 0 pwl(0.000n 0)
RSENSE5    sense5_s sense5 50
VSENSE6    sense6_s 0 pwl(0.000n 0)
RSENSE6    sense6_s sense6 50
VSENSE7    sense7_s 0 pwl(0.000n 0 305.450n 0 305.600n {vdd} 345.450n {vdd} 345.600n 0
+ 2705.450n 0 2705.600n {vdd} 2745.450n {vdd} 2745.600n 0)
RSENSE7    sense7_s sense7 50
VPRECHARGE precharge_s 0 pwl(0.000n 0 305.450n 0 305.600n {vdd} 345.450n {vdd} 345.600n 0
+ 825.450n 0 825.600n {vdd} 865.450n {vdd} 865.600n 0 1345.450n 0 1345.600n {vdd}
+ 1385.450n {vdd} 1385.600n 0 1865.450n 0 1865.600n {vdd} 1905.450n {vdd} 1905.600n 0
+ 2285.450n 0 2285.600n {vdd} 2325.450n {vdd} 2325.600n 0 2705.450n 0 2705.600n {vdd}
+ 2745.450n {vdd} 2745.600n 0)
RPRECHARGE precharge_s precharge 50
VPRESET    preset_s 0 pwl(0.000n 0 65.450n 0 65.600n {vdd} 125.450n {vdd} 125.600n 0 145.450n 0
+ 145.600n {vdd} 205.450n {vdd} 205.600n 0 225.450n 0 225.600n {vdd} 285.450n {vdd} 285.600n 0)
RPRESET    preset_s preset 50
VOTA_EN    ota_en_s 0 pwl(0.000n 0 405.450n 0 405.600n {vdd} 805.450n {vdd} 805.600n 0
+ 925.450n 0 925.600n {vdd} 1325.450n {vdd} 1325.600n 0 1445.450n 0 1445.600n {vdd}
+ 1845.450n {vdd} 1845.600n 0 1965.450n 0 1965.600n {vdd} 2265.450n {vdd} 2265.600n 0
+ 2385.450n 0 2385.600n {vdd} 2685.450n {vdd} 2685.600n 0 2805.450n 0 2805.600n {vdd}
+ 3105.450n {vdd} 3105.600n 0)
ROTA_EN    ota_en_s ota_en 50
VCODE0     code0_s 0 pwl(0.000n 0 145.450n 0 145.600n {vdd} 1345.450n {vdd} 1345.600n 0
+ 1865.450n 0 1865.600n {vdd} 2285.450n {vdd} 2285.600n 0 2705.450n 0 2705.600n {vdd})
RCODE0     code0_s code0 50
VCODE1     code1_s 0 pwl(0.000n 0 145.450n 0 145.600n {vdd} 1345.450n {vdd} 1345.600n 0
+ 1865.450n 0 1865.600n {vdd} 2285.450n {vdd} 2285.600n 0 2705.450n 0 2705.600n {vdd})
RCODE1     code1_s code1 50
VCODE2     code2_s 0 pwl(0.000n 0 225.450n 0 225.600n {vdd} 825.450n {vdd} 825.600n 0
+ 2705.450n 0 2705.600n {vdd})
RCODE2     code2_s code2 50
VCAL_DONE  cal_done_s 0 pwl(0.000n 0 1845.450n 0 1845.600n {vdd})
RCAL_DONE  cal_done_s cal_done 50
