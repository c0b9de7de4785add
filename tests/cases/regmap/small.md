# A small register map for tests/test_regmap.py (the form of doc/registers.md's table)

Text before the map is not read.

## Map

| addr | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | CTRL | rw | 0x0000 | [0] start |
| 0x04 | TO_CAL | rw | 512 | words |
| 0x0A | LMS_STEP | rw | 0x0CA5 | [3:0] large shift |
| 0x20..0x22 | TRIM_OVR_0..2 | rw | 16 | [4:0] |
| 0x30 | TRIM | ro | 16 | [4:0] |

Text after the table is not read.

## Fields

| 0x3F | NOT_A_REGISTER | rw | 1 | a table of another section |
