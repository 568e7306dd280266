include = "limits.toml"
[library
cells = ["vfc_oneshot"]
