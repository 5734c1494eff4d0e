Test inputs written for this project's own measurement code.

- garbled_wave.data: a wrdata file whose first rows are text, which the reader must refuse.
- time_backwards.data: a wrdata file whose time column runs backwards, which the reader must refuse.
- model/good.txt: a model parameter file of round values (L1 = 30 pH, L2 = 6 pH, k = 0.85, C1' = 20 fF,
  C2' = 85 + 1.5 code fF, Cin = 25 + 0.1 code fF), which the model must read and sweep.
- model/large_signal.txt: the same network with a large-signal scalar of 0.95.
- model/garbled.txt, model/missing_code.txt, model/wrong_header.txt: parameter files that the
  model must refuse, naming the file and line.

Every other test waveform is computed by the tests themselves from a closed-form signal.
