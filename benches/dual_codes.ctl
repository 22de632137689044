* Both rotators to code $step
* Code 0 weights I alone, code 8 Q alone, and code 4 both at 15 and 11 of 15 (mixed).
if $step = 0
  set dual_bits = ( 1 1 1 1 0 0 0 0 )
end
if $step = 8
  set dual_bits = ( 0 0 0 0 1 1 1 1 )
end
if $step = 4
  set dual_bits = ( 1 0 1 1 1 0 1 1 )
end
foreach rotator a b
  alterparam {$rotator}im3=$dual_bits[1]
  alterparam {$rotator}im2=$dual_bits[2]
  alterparam {$rotator}im1=$dual_bits[3]
  alterparam {$rotator}im0=$dual_bits[4]
  alterparam {$rotator}qm3=$dual_bits[5]
  alterparam {$rotator}qm2=$dual_bits[6]
  alterparam {$rotator}qm1=$dual_bits[7]
  alterparam {$rotator}qm0=$dual_bits[8]
end
