Test inputs written for this project's own measurement code.

- garbled_wave.data: a wrdata file whose first rows are text, which the reader must refuse.
- time_backwards.data: a wrdata file whose time column runs backwards, which the reader must refuse.

Every other test waveform is computed by the tests themselves from a closed-form signal.
