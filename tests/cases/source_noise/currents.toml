# written by python3 -m tests.cases.source_noise.make_case

[tt_85]
vota = 0.25  # V
current = 4.0536375392e-07  # A

[ff_85]
vota = 0.19  # V
current = 4.5036761208e-07  # A
