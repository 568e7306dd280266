kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "an analog hard macro"

[[corner]]
name = "typ"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "os_pulse"
figure = "oneshot_tb.tos_ns"
min = 240
max = 400
unit = "ns"
