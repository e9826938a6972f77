# Model records

## THD against amplitude

Parameter file: tests/cases/model/known.params (a test case).

| amplitude (mV peak, differential) | THD (%) |
|---|---|
| 2 | 0.0046 |
| 10 | 0.1128 |
