include = "tests/cases/stand_in/limits.toml"

[[bench]]
name = "b"
command = "true"

[[spec]]
name = "kept"
figure = "b.lost"
max = 0

[[fault]]
name = "bug"
patch = "tests/faults/bug.patch"
fails = "spec:gain"

[[fault]]
patch = "tests/faults/drawn_wrong.patch"
fails = "lvs"
