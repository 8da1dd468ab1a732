# Made-up limits for the datasheet reader tests, in the format of signoff/*.limits.toml

kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt_1v80_27"
process = "tt"
vdd     = 1.8
temp    = 27
params  = {vref = 0.9}

[[corner]]
name    = "ss_1v62_m20"
process = "ss"
vdd     = 1.62
temp    = -20
params  = {vref = 0.9}

[[spec]]
name   = "converter_error"
figure = "converter.code_error_lsb"
max    = 1.5
unit   = "LSB"
about  = "ten DC inputs within 90% of full scale, error after best-fit gain and offset"

[[spec]]
name    = "model_sndr_stretch"
figure  = "model.sndr_db"
min     = 49
unit    = "dB"
stretch = true
about   = "model SNDR, coherent 9.351 kHz sine at -0.5 dBFS, 4096 samples"
