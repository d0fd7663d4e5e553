kind = "models"

[[corner]]
name = "tt"
process = "tt"

[[spec]]
name = "ota1_pm"
figure = "ota1_loop.pm_deg"
min = 60
unit = "deg"

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 5
unit = "us"

[[spec]]
name = "twice"
figure = "a.b"
max = 1

[[spec]]
name = "twice"
figure = "a.c"
max = 2

[[spec]]
name = "garbled"
figure = "a.d"
max = 1.2.3

[[spec]]
name = "unbounded"
figure = "a.e"

[[goal]]
figure = "range_sigmas"
min = 6
