* Full-scale step stimulus
* The run starts in PHI1 with reset asserted, so every switched node has a DC path, and the first
* rising edge of PHI1 after reset is at 100 ns. Cycle 0 samples minus full scale, cycle 1 plus full
* scale with PHI2 lengthened to 1 us.
* The deck gives input_step, the differential input step from minus to plus full scale, and range_level.

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Reset and range
vrstn rstn_src 0 pwl(0 0 50n 0 51n {vddd})
vrange range_src 0 {range_level*vddd}

* Phases
vphi1 phi1_src 0 pwl(0 {vddd} 60n {vddd} 61n 0 100n 0 101n {vddd} 585n {vddd} 586n 0 1100n 0 1101n {vddd} 1585n {vddd} 1586n 0)
vphi1e phi1e_src 0 pwl(0 {vddd} 57n {vddd} 58n 0 100n 0 101n {vddd} 582n {vddd} 583n 0 1100n 0 1101n {vddd} 1582n {vddd} 1583n 0)
vphi2 phi2_src 0 pwl(0 0 590n 0 591n {vddd} 1095n {vddd} 1096n 0 1590n 0 1591n {vddd} 2590n {vddd} 2591n 0)
vsar sar_src 0 pwl(0 0 590n 0 591n {vdd} 1092n {vdd} 1093n 0 1590n 0 1591n {vdd} 2587n {vdd} 2588n 0)
vsarb sarb_src 0 pwl(0 {vdd} 590n {vdd} 591n 0 1092n 0 1093n {vdd} 1590n {vdd} 1591n 0 2587n 0 2588n {vdd})

* Input, stepped during the first amplify phase
vinp inp_src 0 pwl(0 {vdd/2-input_step/4} 800n {vdd/2-input_step/4} 801n {vdd/2+input_step/4})
vinn inn_src 0 pwl(0 {vdd/2+input_step/4} 800n {vdd/2+input_step/4} 801n {vdd/2-input_step/4})

* PGA and SAR stand-in
xfix inp_src inn_src phi1_src phi1e_src phi2_src range_src rstn_src sar_src sarb_src voutp voutn sarp sarn vdda vddd pga_fixture
