# Sign-off record

Test record of the datasheet tests.

| Configuration | File | Figures | Copied from | Commit | Copied on |
|---|---|---|---|---|---|
| datasheet | datasheet_values.csv | 14 | tests/cases/datasheet_values.csv | 0123abc | 2026-12-23 |
