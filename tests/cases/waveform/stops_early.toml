# an input model whose waveform stops below the upper slew threshold
run         = "20261220T101500Z-1a2b3c4"
capacitance = "delay_equivalent"

[waveform]
shares = [
    0.001,
    0.01,
    0.05,
    0.1,
    0.15,
    0.2,
    0.25,
    0.3,
    0.35,
    0.4,
    0.45,
    0.5,
    0.6,
    0.7,
    0.75,
]
times = [
    -2.4181,
    -1.720084,
    -1.204259,
    -0.953061,
    -0.785694,
    -0.65089,
    -0.532316,
    -0.422425,
    -0.316894,
    -0.2128,
    -0.107856,
    0.0,
    0.233211,
    0.509602,
    0.676157,
]
