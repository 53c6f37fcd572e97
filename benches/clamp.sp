Output clamps of zs_lsupen_1, zs_isolo_1 and zs_hvisolo_1 with VDD off and 1 uA forced into X, then zs_lsupen_1 and zs_isolo_1 with VDD and A high

* VDD and A come up at 21 us, after the reading with VDD off
VDD VDD 0 PWL(0 0 21u 0 21.1u {vdd})
VDDH VDDH 0 {vddh}
VSS VSS 0 0
VA A 0 PWL(0 0 21u 0 21.1u {vdd})
VEN EN 0 0
VISO ISO_N 0 0
* zs_hvisolo_1 takes A at VDDH
VAH AH 0 {vddh}

Xlsupen A EN X_LSUPEN VDD VDDH VSS zs_lsupen_1
Xhvisolo AH EN X_HVISOLO VDD VDDH VSS zs_hvisolo_1
* 1 uA into each X from 1 us
I_LSUPEN 0 X_LSUPEN PWL(0 0 1u 0 1.01u 1u)
I_HVISOLO 0 X_HVISOLO PWL(0 0 1u 0 1.01u 1u)

Xisolo A ISO_N X_ISOLO VDD VDDH VSS zs_isolo_1
I_ISOLO 0 X_ISOLO PWL(0 0 1u 0 1.01u 1u)

.control
set num_threads=1
tran 10n 40u 0 100n

meas tran lsupen_x find v(x_lsupen) at=20u
let lsupen_x_mv = lsupen_x * 1e3
echo lsupen_x_mv = $&lsupen_x_mv

meas tran hvisolo_x find v(x_hvisolo) at=20u
let hvisolo_x_mv = hvisolo_x * 1e3
echo hvisolo_x_mv = $&hvisolo_x_mv

meas tran lsupen_on find v(x_lsupen) at=40u
let lsupen_on_mv = lsupen_on * 1e3
echo lsupen_x_vdd_on_mv = $&lsupen_on_mv

meas tran isolo_x find v(x_isolo) at=20u
let isolo_x_mv = isolo_x * 1e3
echo isolo_x_mv = $&isolo_x_mv

meas tran isolo_on find v(x_isolo) at=40u
let isolo_on_mv = isolo_on * 1e3
echo isolo_x_vdd_on_mv = $&isolo_on_mv
.endc

.end
