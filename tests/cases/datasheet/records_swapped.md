# Model records

## THD against amplitude

Parameter file: tests/cases/model/known.params (a test case).

| THD (%) | amplitude (mV peak, differential) |
|---|---|
| 0.0046 | 2 |
| 0.1128 | 10 |
| 5.1680 | 100 |
