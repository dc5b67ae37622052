* stress maxima
.control
load /work/wt_bench/sttest/stress.raw
let difference = abs(v(rfn))
let pair0 = vecmax(difference)
let time0 = vecmax(time * (difference ge pair0))
print pair0 time0
let difference = abs(v(rfn)-v(rfp))
let pair1 = vecmax(difference)
let time1 = vecmax(time * (difference ge pair1))
print pair1 time1
let difference = abs(v(rfp))
let pair2 = vecmax(difference)
let time2 = vecmax(time * (difference ge pair2))
print pair2 time2
let difference = abs(v(rfp)-v(xdut.tap))
let pair3 = vecmax(difference)
let time3 = vecmax(time * (difference ge pair3))
print pair3 time3
let difference = abs(v(rfp)-v(rfn))
let pair4 = vecmax(difference)
let time4 = vecmax(time * (difference ge pair4))
print pair4 time4
let difference = abs(v(rfn)-v(xdut.tap))
let pair5 = vecmax(difference)
let time5 = vecmax(time * (difference ge pair5))
print pair5 time5
let difference = abs(v(rfp)-v(xdut.xcore.v2))
let pair6 = vecmax(difference)
let time6 = vecmax(time * (difference ge pair6))
print pair6 time6
let difference = abs(v(rfn)-v(xdut.xcore.v2))
let pair7 = vecmax(difference)
let time7 = vecmax(time * (difference ge pair7))
print pair7 time7
let difference = abs(v(rfn)-v(xdut.xcore.v3))
let pair8 = vecmax(difference)
let time8 = vecmax(time * (difference ge pair8))
print pair8 time8
let difference = abs(v(rfp)-v(xdut.xcore.v3))
let pair9 = vecmax(difference)
let time9 = vecmax(time * (difference ge pair9))
print pair9 time9
let difference = abs(v(xdut.tap))
let pair10 = vecmax(difference)
let time10 = vecmax(time * (difference ge pair10))
print pair10 time10
let difference = abs(v(xdut.tap)-v(state1))
let pair11 = vecmax(difference)
let time11 = vecmax(time * (difference ge pair11))
print pair11 time11
let difference = abs(v(state1))
let pair12 = vecmax(difference)
let time12 = vecmax(time * (difference ge pair12))
print pair12 time12
let difference = abs(v(xdut.tap)-v(vdd))
let pair13 = vecmax(difference)
let time13 = vecmax(time * (difference ge pair13))
print pair13 time13
let difference = abs(v(state1)-v(vdd))
let pair14 = vecmax(difference)
let time14 = vecmax(time * (difference ge pair14))
print pair14 time14
let difference = abs(v(vdd))
let pair15 = vecmax(difference)
let time15 = vecmax(time * (difference ge pair15))
print pair15 time15
let pair16 = 0
let time16 = 0
print pair16 time16
let difference = abs(v(xdut.xcore.v2)-v(xdut.tap))
let pair17 = vecmax(difference)
let time17 = vecmax(time * (difference ge pair17))
print pair17 time17
let difference = abs(v(xdut.xcore.v3)-v(xdut.xcore.v2))
let pair18 = vecmax(difference)
let time18 = vecmax(time * (difference ge pair18))
print pair18 time18
let difference = abs(v(vout)-v(xdut.xcore.v3))
let pair19 = vecmax(difference)
let time19 = vecmax(time * (difference ge pair19))
print pair19 time19
let difference = abs(v(highseen))
let pair20 = vecmax(difference)
let time20 = vecmax(time * (difference ge pair20))
print pair20 time20
let difference = abs(v(middlekept))
let pair21 = vecmax(difference)
let time21 = vecmax(time * (difference ge pair21))
print pair21 time21
quit 0
.endc
.end
