# Reference documents

Verbatim copies of the documents the project was created from (copied by command, byte-identical; sha256 below). Read them in full; do not retype them into the project.

| file | title (first line of the file) | sha256 | used for |
|---|---|---|---|
| wentzloff2007_uwb_tx_isscc.txt | 6.4 A 47pJ/pulse 3.1-to-5GHz All-Digital UWB Transmitter in 90nm CMOS | 668791503eb28729… | the whole UWB tile: delay line, edge combiners, DB-BPSK masks, output driver, calibration |
| tang_pwam_tx.txt | Energy Efficient PWAM Transmitter Design | cb39df52d77f075d… | phase 2: PWAM-(4x2) bipolar current-mode driver and its truth table (Table I) |
