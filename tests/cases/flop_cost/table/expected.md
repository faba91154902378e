| shard kind | transients | core s | share of the cell % | s a transient | step limit median ps | step limit least ps | simulated ns median | time points a transient | set-up points % | set-up core s | measured core s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| CLK | 2 | 30.0 | 75.0 | 15.00 | 1.50 | 1.00 | 7.50 | 5000 | 53.0 | 15.9 | 14.1 |
| setup_rising_D | 3 | 10.0 | 25.0 | 3.33 | 5.00 | 4.00 | 3.00 | 533 | 29.7 | 3.0 | 7.0 |
| all | 5 | 40.0 | 100.0 | 8.00 | 4.00 | 1.00 | 4.00 | 2320 | 49.8 | 18.9 | 21.1 |

Time points are counted as the stop over the step limit of each `tran`, and each shard kind's core-seconds are split between set-up and measured part in proportion to them.
