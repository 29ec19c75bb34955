# no keys at all
