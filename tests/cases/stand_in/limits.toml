kind = "models"
[[spec]]
name = "gain"
figure = "b.gain"
min = 20
about = "Two-stage gain"

[[spec]]
name = "power"
figure = "b.power"
max = 1.2
out_of_reach = [
  "a record, in words",
]
about = "Power at 250 MS/s"

[[spec]]
name = "wide"
figure = "b.wide"
max = 20
stretch = true
