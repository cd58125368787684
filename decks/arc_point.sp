* point ${index}, input ${edge}
alterparam vfrom=${vfrom}
alterparam vto=${vto}
alterparam ramp=${ramp}
alterparam rampback=${rampback}
alterparam tedge=${tedge}
alterparam cload=${cload}
reset
tran ${step} ${stop}
wrdata point${wave}.txt v(${pin}) v(${output}) i(Vvdd) i(Vin)
