* gap test stimulus
* Two gain-16 gaps, from 482.5 to 490.5 ns and from 1482.5 to 1490.5 ns.
.param stop_time=2e-06
.param amplify_1=4.905e-07
.param amplify_2=1.4905e-06
.param sample_1=9.9e-07
.param sample_2=1.99e-06
.param phi1e_fall_1=4.825e-07
.param phi1e_fall_2=1.4825e-06
