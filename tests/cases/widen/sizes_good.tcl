set ring_stages 15
set ring_bucket_fingers(7) 1
set ring_load_l 2.0
set ring_load_w(7) 2.85
