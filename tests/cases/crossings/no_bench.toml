include = "limits.toml"

[vars]
nl_deck = "nl"

[[rebuilt]]
committed = "bench/nl*.sp"
built = "build/decks/nl*.sp"

[library]
cells = ["vfc_oneshot", "vfc_switch"]
schematic = "design/{cell}.spice"



[[spec]]
name = "os_current"
figure = "oneshot_tb.ios_ua"
max = 15
unit = "uA"
