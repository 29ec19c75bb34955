.include self.spice
