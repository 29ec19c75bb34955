# no cases
