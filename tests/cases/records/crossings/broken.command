signoff sim records/yucan_records.toml trim kick power --corner ff_cold --at vdd=1.7 --samples 0 -j 2 --out build/records/crossings/broken
