include = "limits.toml"

[vars]
nl_deck = "nl"

[[rebuilt]]
committed = "bench/nl*.sp"
built = "build/decks/nl*.sp"

[library]
cells = ["vfc_oneshot", "vfc_switch"]
schematic = "design/{cell}.spice"

[[cell]]
name = "vfc_amp"
layout = "build/layout/vfc_amp.gds"

[[bench]]
name = "oneshot_tb"
deck = "bench/oneshot_tb.sp"

[[bench]]
name = "nl"
deck = "bench/$nl_deck.sp"
minutes = 90
post = "python3 bench/vfcmeasure.py nl $SIGNOFF_DIR/nl.dat"

[[spec]]
name = "os_current"
figure = "oneshot_tb.ios_ua"
max = 15
unit = "uA"
