# Model records

## THD against amplitude

Parameter file: tests/cases/model/known.params (a test case).

| amplitude (mV peak, differential) | THD (%) | HD3 (%) |
|---|---|---|
| 2 | 0.0046 | 0.0046 |
| 10 | 0.1128 | 0.1128 |
| 100 | 5.1680 | 5.1469 |

## Long spectrum

| figure | value |
|---|---|
| spurious-free range | 59.0 dB |
