# Model records

## THD against amplitude

Parameter file: tests/cases/model/known.params (a test case).

The record failed: tb_tone exited with status 1.

## Long spectrum

| figure | value |
|---|---|
| spurious-free range | 59.0 dB |
