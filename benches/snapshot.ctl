* -----------------------------------------------------------------------------
* snapshot.ctl : held bank state of a settled run at fs
* -----------------------------------------------------------------------------
* The run carries fs alone, saves the four banks and LO1..LO4, and has
* period set to that of fs. A bank moves for some 100 ps after its switch
* opens, as the channel charge and the off plates settle, so each bank is
* read just before its own LO rises in the last period, where it holds its
* final value. The state is kept as deviations from the banks' mean.

let count = length(time)
let banks = vector(4)
let path = 0
while path < 4
  let pick = vector(4) eq path
  let gate = pick[0] * v(xbusnip.xcore.lo1) + pick[1] * v(xbusnip.xcore.lo2)
  +        + pick[2] * v(xbusnip.xcore.lo3) + pick[3] * v(xbusnip.xcore.lo4)
  let bank = pick[0] * v(xbusnip.xcore.bank1) + pick[1] * v(xbusnip.xcore.bank2)
  +        + pick[2] * v(xbusnip.xcore.bank3) + pick[3] * v(xbusnip.xcore.bank4)

  * last rise through half supply
  let above = gate gt $halfsupply
  let below = 1 - above
  let rising = below[0, count - 2] * above[1, count - 1]
  let point = vecmax(rising * vector(count - 1))
  let part = (gate[point] - $halfsupply) / (gate[point] - gate[point + 1])
  let moment = time[point] + part * (time[point + 1] - time[point]) - 0.02 * period

  * bank just before it
  let before = mean(time le moment) * count - 1
  let part = (moment - time[before]) / (time[before + 1] - time[before])
  let banks[path] = (1 - part) * bank[before] + part * bank[before + 1]
  let path = path + 1
end

let banks = banks - mean(banks)
let bank1 = banks[0]
let bank2 = banks[1]
let bank3 = banks[2]
let bank4 = banks[3]
set held1 = "$&bank1"
set held2 = "$&bank2"
set held3 = "$&bank3"
set held4 = "$&bank4"
