* startup at typ
