* ------------------------------------------------------------------------------------------------
* laser_vf.sp: the bench laser's drop at 14 mA and three temperatures
* ------------------------------------------------------------------------------------------------
.include ../../bench/stimulus/vcsel.inc

* 14 mA through the laser, cathode grounded
ilas 0 lasa 14m
vk   lask 0 0

.control
foreach t -40 27 85
  set temp = $t
  op
  echo "laservf $t $&v(lasa)"
end
.endc
.end
