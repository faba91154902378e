# an input model without its capacitance definition
run         = "20261220T101500Z-1a2b3c4"

[waveform]
shares = [
    0.001,
    0.01,
    0.05,
    0.1,
    0.15,
    0.2,
    0.3,
    0.4,
    0.5,
    0.6,
    0.7,
    0.8,
    0.85,
    0.9,
    0.95,
    0.98,
    0.99,
    0.995,
]
times = [
    -1.5857184326831322,
    -1.1279805459892385,
    -0.7897172560505394,
    -0.6249890698682583,
    -0.515235216063747,
    -0.42683452388923576,
    -0.27701415453911593,
    -0.13954816051511076,
    0.0,
    0.1529330898454672,
    0.33418205612910773,
    0.5731654761107642,
    0.7360149542008444,
    0.9599734308528975,
    1.3342465006712523,
    1.821064112782692,
    2.186697764050565,
    2.5513252186592976,
]
