* known answer: an extra 1 pA drawn from the island in low gain only, which the leak bench
* must read as 1.00 pA of excess
iplanted island 0 {1p*low}
