kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.7
temp = 0

[[corner]]
name = "ff"
process = "ff"
vdd = 1.9
temp = 70

[[spec]]
name = "bandwidth"
about = "-3 dB bandwidth with the 2 pF source"
figure = "ac.bw_hz"
min = 1e6
unit = "Hz"
at = {temp = [0, 70]}

[[spec]]
name = "bandwidth_stretch"
about = "-3 dB bandwidth with the 2 pF source, stretch"
figure = "ac.bw_hz"
min = 2e6
unit = "Hz"
stretch = true
at = {temp = [0, 70]}

[[spec]]
name = "model_agreement"
about = "Difference between model and transistors in transimpedance at 10 kHz"
figure = "model.zt_error_db"
max = 0.3
unit = "dB"
