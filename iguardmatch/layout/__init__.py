"""Layout: geometry model, rules, Magic emitter and the primitive generators"""
