* gm_in
