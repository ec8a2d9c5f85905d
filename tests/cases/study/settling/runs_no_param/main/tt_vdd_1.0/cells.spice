* no cell
