# Configuration of the recorder's synthetic run

[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[spec]]
name = "thr_m3"
figure = "thresholds.err_m3_mv"
about = "threshold error, slice -24 mV"
unit = "mV"
min = -4
max = 4
samples = 3
statistic = "3sigma"
corners = ["tt", "ss_hot"]

[[spec]]
name = "thr_m2"
figure = "thresholds.err_m2_mv"
about = "threshold error, slice -16 mV"
unit = "mV"
min = -4
max = 4
samples = 3
statistic = "3sigma"
corners = ["tt", "ss_hot"]

[[spec]]
name = "thr_m1"
figure = "thresholds.err_m1_mv"
about = "threshold error, slice -8 mV"
unit = "mV"
min = -4
max = 4
samples = 3
statistic = "3sigma"
corners = ["tt", "ss_hot"]

[[spec]]
name = "thr_z0"
figure = "thresholds.err_z0_mv"
about = "threshold error, slice +0 mV"
unit = "mV"
min = -4
max = 4
samples = 3
statistic = "3sigma"
corners = ["tt", "ss_hot"]

[[spec]]
name = "thr_p1"
figure = "thresholds.err_p1_mv"
about = "threshold error, slice +8 mV"
unit = "mV"
min = -4
max = 4
samples = 3
statistic = "3sigma"
corners = ["tt", "ss_hot"]

[[spec]]
name = "thr_p2"
figure = "thresholds.err_p2_mv"
about = "threshold error, slice +16 mV"
unit = "mV"
min = -4
max = 4
samples = 3
statistic = "3sigma"
corners = ["tt", "ss_hot"]

[[spec]]
name = "thr_p3"
figure = "thresholds.err_p3_mv"
about = "threshold error, slice +24 mV"
unit = "mV"
min = -4
max = 4
samples = 3
statistic = "3sigma"
corners = ["tt", "ss_hot"]

[[spec]]
name = "power"
figure = "bench.power"
about = "supply power"
unit = "mW"
max = 1.1

[[spec]]
name = "gain"
figure = "bench.gain"
about = "gain to the latch input"
unit = ""
min = 5

[[spec]]
name = "ramp_codes"
figure = "bench.ramp_codes"
about = "codes never produced"
unit = "codes"
max = 0

[[spec]]
name = "noise_low"
figure = "bench.noise_low"
about = "noise, stretch"
unit = "uV"
max = 250
stretch = true

[[spec]]
name = "model_agree"
figure = "model.agree_mv"
about = "model against transistors"
unit = "mV"
max = 1
