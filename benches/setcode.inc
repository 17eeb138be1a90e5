alter Vtr0 dc = level * (code - 2 * floor(code / 2))
alter Vtr1 dc = level * (floor(code / 2) - 2 * floor(code / 4))
alter Vtr2 dc = level * (floor(code / 4) - 2 * floor(code / 8))
alter Vtr3 dc = level * (floor(code / 8) - 2 * floor(code / 16))
alter Vtr4 dc = level * (floor(code / 16) - 2 * floor(code / 32))
alter Vtr5 dc = level * floor(code / 32)
