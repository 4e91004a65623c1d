| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest reference frequency covered by some band (transistor line bench) | at most 1.8 | 1.4664 | GHz | tt | 1.4664 | 1.4664 | met |
| Highest reference frequency covered by some band (transistor line bench) | at least 2.1 | 3.4494 | GHz | tt | 3.4494 | 3.4494 | met |
| Least overlap of adjacent bands, as a share of the narrower band's range (transistor line bench) | at least 10 | 87.757 | % | tt | 87.757 | 87.757 | met |
