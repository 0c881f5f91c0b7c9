# Error against the kit tables, configuration full

Written by hand for the before-and-after test, in the form that vexarc report writes.

| item            | value                            |
|-----------------|----------------------------------|
| configuration   | full                             |
| commit          | c56fb5a5ffec                     |

## 2. Corner typ_1p20V_25C

| figure                                                  | value (%) |
|---------------------------------------------------------|----------:|
| median over every entry                                 |    3.2567 |
