* sg13g2_buf_1
