comp bench
vb vb 0 3.3
xd vb 0 fbh fbl 0 divider
.control
op
print v(fbh) v(fbl)
.endc
.end
