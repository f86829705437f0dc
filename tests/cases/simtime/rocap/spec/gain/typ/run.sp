* gain at typ
