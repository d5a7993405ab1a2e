# Round per-um figures for the leakage count tests, not a measurement.

model       = "sky130_fd_pr__pfet_01v8_lvt"
corner      = "ff"
temperature = 85.0
vdd         = 1.32
widths      = [0.42, 1.0, 2.0, 4.0]

[single]
lengths   = [0.35, 0.5, 1.0, 2.0]
ua_per_um = [
    [0.6,   0.3,    0.25,   0.2   ],  # L 0.35
    [0.05,  0.06,   0.03,   0.02  ],  # L 0.5
    [0.005, 0.006,  0.003,  0.002 ],  # L 1
    [0.001, 0.0012, 0.0007, 0.0005],  # L 2
]

[stack]
lengths   = [0.35, 0.5, 1.0]
ua_per_um = [
    [0.12,   0.06,   0.05,   0.04  ],  # L 0.35
    [0.012,  0.013,  0.007,  0.005 ],  # L 0.5
    [0.0017, 0.0018, 0.0009, 0.0006],  # L 1
]
