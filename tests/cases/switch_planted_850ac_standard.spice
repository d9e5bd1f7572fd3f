* known answer: 850 aC taken from the island 1 us after the gain switch in standard mode only,
* which the switch bench must read as 0.100 % more error in that mode
iplanted island 0 pwl(0 0 37u 0 37.0001u {850n*(1 - speed)} 37.0010u {850n*(1 - speed)} 37.0011u 0)
