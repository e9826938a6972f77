# Model records

## Long spectrum

| figure | value |
|---|---|
| spurious-free range | 59.0 dB |
